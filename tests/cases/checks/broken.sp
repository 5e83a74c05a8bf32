* a figure from a node that does not exist
.include NETLIST
.option num_threads=1
v1 a 0 1
r1 a 0 1k
.control
op
let ratio = v(nosuchnode) / v(a)
echo "ratio = $&ratio"
.endc
.end
