# the configuration of the crossing tests: a corner of its own on top of limits.toml
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "cold"
process = "ff"
vdd = 5.0
temp = -40
