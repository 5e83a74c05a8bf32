v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcamp, drawn by design/fcamp/draw.tcl, sized by fcsize from specs/fcamp.spec} 140 -980 0 0 0.5 0.5 {}
C {devices/iopin.sym} 100 -800 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 100 0 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} 1720 -240 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 2180 -240 0 1 {name=p_inn lab=inn}
C {devices/opin.sym} 2620 -400 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 160 -540 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} 140 320 0 0 {name=p_pd lab=pd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -240 0 0 {name=M1 W=71.88 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -240 0 1 {name=M2 W=71.88 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1930 -130 0 0 {name=M3 W=335.84 L=2 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -720 0 1 {name=M4 W=1313.28 L=2 nf=54 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -720 0 0 {name=M5 W=1313.28 L=2 nf=54 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -600 0 1 {name=M6 W=656.6 L=1 nf=28 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -600 0 0 {name=M7 W=656.6 L=1 nf=28 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -480 0 1 {name=M6P W=249.3 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -480 0 0 {name=M7P W=249.3 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -320 0 1 {name=M8P W=50.16 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -320 0 0 {name=M9P W=50.16 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 1 {name=M8 W=394.56 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -200 0 0 {name=M9 W=394.56 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -80 0 1 {name=M10 W=394.56 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -80 0 0 {name=M11 W=394.56 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -80 0 0 {name=MB1 W=20.99 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -80 0 0 {name=MB2 W=41.98 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -720 0 0 {name=MB3 W=133.44 L=2 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -600 0 0 {name=MB4 W=112.45 L=1 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -80 0 0 {name=MB5 W=20.99 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -720 0 0 {name=MB6 W=11.39 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -600 0 0 {name=MB7 W=56.22 L=1 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -720 0 0 {name=MB8 W=66.72 L=2 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -600 0 0 {name=MB9 W=56.22 L=1 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -200 0 0 {name=MB10 W=33.78 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -80 0 0 {name=MB11 W=3.04 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -720 0 0 {name=MB12 W=33.36 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -600 0 0 {name=MB13 W=28.1 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -200 0 0 {name=MB14 W=3.61 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -80 0 0 {name=MB15 W=3.61 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -80 0 0 {name=MB16 W=20.99 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -600 0 0 {name=MB17 W=63.69 L=2 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -720 0 0 {name=MB18 W=63.69 L=2 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 260 0 0 {name=MPD1 W=2.32 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 380 0 0 {name=MPD2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -440 0 0 {name=MPD3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 420 0 0 {name=MPD4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 420 0 0 {name=MPD5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 420 0 0 {name=MPD6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 260 0 0 {name=MPD7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 260 0 0 {name=MPD8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MPD9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {folded cascode} 1460 -900 0 0 0.4 0.4 {}
N 1480 -720 1450 -720 {}
C {devices/lab_pin.sym} 1450 -720 0 0 {name=l1 lab=vdd}
N 2520 -720 2550 -720 {}
C {devices/lab_pin.sym} 2550 -720 0 1 {name=l2 lab=vdd}
N 1480 -600 1450 -600 {}
C {devices/lab_pin.sym} 1450 -600 0 0 {name=l3 lab=vdd}
N 2520 -600 2550 -600 {}
C {devices/lab_pin.sym} 2550 -600 0 1 {name=l4 lab=vdd}
N 1480 -480 1450 -480 {}
C {devices/lab_pin.sym} 1450 -480 0 0 {name=l5 lab=vdd}
N 2520 -480 2550 -480 {}
C {devices/lab_pin.sym} 2550 -480 0 1 {name=l6 lab=vdd}
N 1480 -320 1450 -320 {}
C {devices/lab_pin.sym} 1450 -320 0 0 {name=l7 lab=vss}
N 2520 -320 2550 -320 {}
C {devices/lab_pin.sym} 2550 -320 0 1 {name=l8 lab=vss}
N 1480 -200 1450 -200 {}
C {devices/lab_pin.sym} 1450 -200 0 0 {name=l9 lab=vss}
N 2520 -200 2550 -200 {}
C {devices/lab_pin.sym} 2550 -200 0 1 {name=l10 lab=vss}
N 1480 -80 1450 -80 {}
C {devices/lab_pin.sym} 1450 -80 0 0 {name=l11 lab=vss}
N 2520 -80 2550 -80 {}
C {devices/lab_pin.sym} 2550 -80 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l13 lab=pb1}
C {devices/lab_pin.sym} 2480 -720 0 0 {name=l14 lab=pb1}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l15 lab=pb2}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l16 lab=pb2}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l17 lab=pb3}
C {devices/lab_pin.sym} 2480 -480 0 0 {name=l18 lab=pb3}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l19 lab=nb3}
C {devices/lab_pin.sym} 2480 -320 0 0 {name=l20 lab=nb3}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l21 lab=nb2}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l22 lab=nb2}
N 1480 -750 1480 -800 {}
N 2520 -750 2520 -800 {}
N 1480 -50 1480 0 {}
N 2520 -50 2520 0 {}
N 1480 -690 1480 -660 {}
N 1480 -660 1480 -630 {}
N 2520 -690 2520 -660 {}
N 2520 -660 2520 -630 {}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l23 lab=fl}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l24 lab=fr}
N 1480 -570 1480 -540 {}
N 1480 -540 1480 -510 {}
N 2520 -570 2520 -540 {}
N 2520 -540 2520 -510 {}
C {devices/lab_pin.sym} 1480 -540 0 0 {name=l25 lab=cl}
C {devices/lab_pin.sym} 2520 -540 0 1 {name=l26 lab=cr}
N 1480 -450 1480 -400 {}
N 1480 -400 1480 -350 {}
N 2520 -450 2520 -400 {}
N 2520 -400 2520 -350 {}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l27 lab=ol}
N 1480 -290 1480 -260 {}
N 1480 -260 1480 -230 {}
N 2520 -290 2520 -260 {}
N 2520 -260 2520 -230 {}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l28 lab=mg}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l29 lab=mr}
N 1480 -170 1480 -140 {}
N 1480 -140 1480 -110 {}
N 2520 -170 2520 -140 {}
N 2520 -140 2520 -110 {}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l30 lab=sl}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=l31 lab=sr}
N 1820 -270 1820 -660 {}
N 1820 -660 1480 -660 {}
N 2080 -270 2080 -660 {}
N 2080 -660 2520 -660 {}
N 1820 -210 1820 -190 {}
N 1820 -190 1950 -190 {}
N 2080 -210 2080 -190 {}
N 2080 -190 1950 -190 {}
N 1950 -160 1950 -190 {}
C {devices/lab_pin.sym} 1950 -190 0 1 {name=l32 lab=tail}
N 1820 -240 1850 -240 {}
C {devices/lab_pin.sym} 1850 -240 0 1 {name=l33 lab=vss}
N 2080 -240 2050 -240 {}
C {devices/lab_pin.sym} 2050 -240 0 0 {name=l34 lab=vss}
N 1950 -130 1980 -130 {}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1910 -130 0 0 {name=l36 lab=nb1}
C {devices/lab_pin.sym} 1950 -100 0 1 {name=l37 lab=vss}
N 1780 -240 1720 -240 {}
N 2120 -240 2180 -240 {}
N 1480 -260 1620 -260 {}
N 1620 -260 1620 -80 {}
N 1520 -80 1620 -80 {}
N 1620 -80 2480 -80 {}
N 2520 -400 2620 -400 {}
T {bias network} 140 -900 0 0 0.4 0.4 {}
N 220 -470 220 -540 {}
N 220 -540 160 -540 {}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l38 lab=pdb}
N 220 -410 220 -140 {}
N 220 -140 220 -110 {}
N 180 -80 180 -140 {}
N 180 -140 220 -140 {}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l39 lab=nb1}
N 220 -50 220 0 {}
N 400 -690 400 -660 {}
N 400 -660 400 -630 {}
C {devices/lab_pin.sym} 400 -660 0 1 {name=l40 lab=q1}
N 400 -570 400 -400 {}
N 400 -400 400 -110 {}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l41 lab=pb1}
C {devices/lab_pin.sym} 360 -720 0 0 {name=l42 lab=pb1}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l43 lab=pb2}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l44 lab=nb1}
N 580 -690 580 -660 {}
N 580 -660 580 -630 {}
C {devices/lab_pin.sym} 580 -660 0 1 {name=l45 lab=q2}
N 580 -570 580 -540 {}
N 580 -540 580 -110 {}
N 540 -600 540 -540 {}
N 540 -540 580 -540 {}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l46 lab=pb2}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l47 lab=pb2}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l48 lab=nb1}
N 760 -690 760 -660 {}
N 760 -660 760 -630 {}
C {devices/lab_pin.sym} 760 -660 0 1 {name=l49 lab=q3}
N 760 -570 760 -260 {}
N 760 -260 760 -230 {}
N 720 -200 720 -260 {}
N 720 -260 760 -260 {}
N 760 -170 760 -140 {}
N 760 -140 760 -110 {}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l50 lab=q4}
C {devices/lab_pin.sym} 720 -720 0 0 {name=l51 lab=pb1}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l52 lab=pb2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l53 lab=nb2}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l54 lab=nb2}
N 940 -690 940 -660 {}
N 940 -660 940 -630 {}
C {devices/lab_pin.sym} 940 -660 0 1 {name=l55 lab=q5}
N 940 -570 940 -260 {}
N 940 -260 940 -230 {}
N 900 -200 900 -260 {}
N 900 -260 940 -260 {}
N 940 -170 940 -140 {}
N 940 -140 940 -110 {}
N 900 -80 900 -140 {}
N 900 -140 940 -140 {}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l56 lab=pb1}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l57 lab=pb2}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l58 lab=nb3}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l59 lab=d1}
N 1120 -690 1120 -660 {}
N 1120 -660 1120 -630 {}
N 1080 -720 1080 -660 {}
N 1080 -660 1120 -660 {}
N 1120 -570 1120 -540 {}
N 1120 -540 1120 -110 {}
N 1080 -600 1080 -540 {}
N 1080 -540 1120 -540 {}
C {devices/lab_pin.sym} 1080 -720 0 0 {name=l60 lab=d2}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l61 lab=pb3}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l62 lab=nb1}
N 220 -440 250 -440 {}
C {devices/lab_pin.sym} 250 -440 0 1 {name=l63 lab=vss}
N 220 -80 250 -80 {}
C {devices/lab_pin.sym} 250 -80 0 1 {name=l64 lab=vss}
N 400 -80 430 -80 {}
C {devices/lab_pin.sym} 430 -80 0 1 {name=l65 lab=vss}
N 400 -720 430 -720 {}
C {devices/lab_pin.sym} 430 -720 0 1 {name=l66 lab=vdd}
N 400 -600 430 -600 {}
C {devices/lab_pin.sym} 430 -600 0 1 {name=l67 lab=vdd}
N 580 -80 610 -80 {}
C {devices/lab_pin.sym} 610 -80 0 1 {name=l68 lab=vss}
N 580 -720 610 -720 {}
C {devices/lab_pin.sym} 610 -720 0 1 {name=l69 lab=vdd}
N 580 -600 610 -600 {}
C {devices/lab_pin.sym} 610 -600 0 1 {name=l70 lab=vdd}
N 760 -720 790 -720 {}
C {devices/lab_pin.sym} 790 -720 0 1 {name=l71 lab=vdd}
N 760 -600 790 -600 {}
C {devices/lab_pin.sym} 790 -600 0 1 {name=l72 lab=vdd}
N 760 -200 790 -200 {}
C {devices/lab_pin.sym} 790 -200 0 1 {name=l73 lab=vss}
N 760 -80 790 -80 {}
C {devices/lab_pin.sym} 790 -80 0 1 {name=l74 lab=vss}
N 940 -720 970 -720 {}
C {devices/lab_pin.sym} 970 -720 0 1 {name=l75 lab=vdd}
N 940 -600 970 -600 {}
C {devices/lab_pin.sym} 970 -600 0 1 {name=l76 lab=vdd}
N 940 -200 970 -200 {}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l77 lab=vss}
N 940 -80 970 -80 {}
C {devices/lab_pin.sym} 970 -80 0 1 {name=l78 lab=vss}
N 1120 -80 1150 -80 {}
C {devices/lab_pin.sym} 1150 -80 0 1 {name=l79 lab=vss}
N 1120 -600 1150 -600 {}
C {devices/lab_pin.sym} 1150 -600 0 1 {name=l80 lab=vdd}
N 1120 -720 1150 -720 {}
C {devices/lab_pin.sym} 1150 -720 0 1 {name=l81 lab=vdd}
N 400 -750 400 -800 {}
N 580 -750 580 -800 {}
N 760 -750 760 -800 {}
N 940 -750 940 -800 {}
N 1120 -750 1120 -800 {}
N 400 -50 400 0 {}
N 580 -50 580 0 {}
N 760 -50 760 0 {}
N 940 -50 940 0 {}
N 1120 -50 1120 0 {}
N 100 -800 400 -800 {}
N 400 -800 580 -800 {}
N 580 -800 760 -800 {}
N 760 -800 940 -800 {}
N 940 -800 1120 -800 {}
N 1120 -800 1480 -800 {}
N 1480 -800 2520 -800 {}
N 100 0 220 0 {}
N 220 0 400 0 {}
N 400 0 580 0 {}
N 580 0 760 0 {}
N 760 0 940 0 {}
N 940 0 1120 0 {}
N 1120 0 1480 0 {}
N 1480 0 2520 0 {}
T {power-down} 140 140 0 0 0.4 0.4 {}
N 220 260 200 260 {}
N 200 260 200 320 {}
N 220 380 200 380 {}
N 200 380 200 320 {}
N 200 320 140 320 {}
N 260 290 260 320 {}
N 260 320 260 350 {}
C {devices/lab_pin.sym} 260 320 0 1 {name=l82 lab=pdb}
C {devices/lab_pin.sym} 260 230 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 260 410 0 1 {name=l84 lab=vss}
N 260 260 290 260 {}
C {devices/lab_pin.sym} 290 260 0 1 {name=l85 lab=vdd}
N 260 380 290 380 {}
C {devices/lab_pin.sym} 290 380 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 500 230 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 460 260 0 0 {name=l88 lab=pdb}
C {devices/lab_pin.sym} 500 290 0 1 {name=l89 lab=pb1}
N 500 260 530 260 {}
C {devices/lab_pin.sym} 530 260 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 500 390 0 1 {name=l91 lab=nb1}
C {devices/lab_pin.sym} 460 420 0 0 {name=l92 lab=pd}
C {devices/lab_pin.sym} 500 450 0 1 {name=l93 lab=vss}
N 500 420 530 420 {}
C {devices/lab_pin.sym} 530 420 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 680 230 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 640 260 0 0 {name=l96 lab=pdb}
C {devices/lab_pin.sym} 680 290 0 1 {name=l97 lab=pb2}
N 680 260 710 260 {}
C {devices/lab_pin.sym} 710 260 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 680 390 0 1 {name=l99 lab=nb2}
C {devices/lab_pin.sym} 640 420 0 0 {name=l100 lab=pd}
C {devices/lab_pin.sym} 680 450 0 1 {name=l101 lab=vss}
N 680 420 710 420 {}
C {devices/lab_pin.sym} 710 420 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 860 230 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l104 lab=pdb}
C {devices/lab_pin.sym} 860 290 0 1 {name=l105 lab=pb3}
N 860 260 890 260 {}
C {devices/lab_pin.sym} 890 260 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 860 390 0 1 {name=l107 lab=nb3}
C {devices/lab_pin.sym} 820 420 0 0 {name=l108 lab=pd}
C {devices/lab_pin.sym} 860 450 0 1 {name=l109 lab=vss}
N 860 420 890 420 {}
C {devices/lab_pin.sym} 890 420 0 1 {name=l110 lab=vss}
