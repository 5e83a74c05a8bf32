* a deck whose include is missing
.include nosuch.spice
Vdd vdd 0 5
R1 vdd 0 1k
.control
op
let idd = -i(vdd)
print idd
.endc
.end
