* output stays at high impedance after pd falls
.subckt fcamp vdd vss inp inn out ibias pd
Rbias ibias vss 100k
.ends
