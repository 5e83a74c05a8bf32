v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two devices for the schematic writer's tests} 0 -120 0 0 0.4 0.4 {}
T {notes on the pair
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MX W=1 L=1 nf=1}
} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=MN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MP
W=1
L=0.5
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 0 0 80 0 {lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 lab=vss W=3}
