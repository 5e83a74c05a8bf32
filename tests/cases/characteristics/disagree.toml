# a mismatch row of the gain figure with a looser limit than the corner row's
include = "tests/cases/characteristics/config.toml"

[[spec]]
name = "gain_slow"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop gain, every sample at hot"
samples = 2
corners = ["hot"]
