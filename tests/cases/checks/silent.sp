* runs but prints no figure
.include NETLIST
.option num_threads=1
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
