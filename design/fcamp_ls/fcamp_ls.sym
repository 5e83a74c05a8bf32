v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 -40 -70 -40 -50 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vddl dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_lv dir=in}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {+} -55 -46 0 0 0.2 0.2 {}
T {-} -55 -26 0 0 0.2 0.2 {}
T {inp} -78 -52 0 0 0.12 0.12 {}
T {inn} -78 -32 0 0 0.12 0.12 {}
T {ibias} -78 8 0 0 0.12 0.12 {}
T {pd_lv} -78 28 0 0 0.12 0.12 {}
T {out} 62 -12 0 0 0.12 0.12 {}
T {vdd} 4 -48 0 0 0.12 0.12 {}
T {vddl} -36 -66 0 0 0.12 0.12 {}
T {vss} 4 36 0 0 0.12 0.12 {}
