* run at tt, 5 V, 27 C
.param vdd=5.0
.param cload=1e-11
.param ibias=1e-05
.param vcm=2.5
.include cells.spice
Vdd vdd 0 {vdd}
Vinp inp 0 {vcm}
