* a deck that runs and prints none of the figures
Vdd vdd 0 5
R1 vdd mid 1k
R2 mid 0 1k
.control
op
.endc
.end
