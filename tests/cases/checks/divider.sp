* resistor divider that prints one figure
.include NETLIST
.option num_threads=1
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
.endc
.end
