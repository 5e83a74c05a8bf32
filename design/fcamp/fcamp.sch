v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcamp, written by design/fcamp/size.tcl} 200 -80 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 -20 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 100 0 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} 100 20 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 100 40 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 100 60 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 100 80 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} 100 100 0 0 {name=p_pd lab=pd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1 W=80 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_M1_20-30 lab=fl}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_M1_-200 lab=inp}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_M1_2030 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_M1_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -200 0 0 {name=M2 W=80 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l_M2_20-30 lab=fr}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l_M2_-200 lab=inn}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l_M2_2030 lab=tail}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l_M2_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -200 0 0 {name=M3 W=104 L=1 nf=13 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l_M3_20-30 lab=tail}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l_M3_-200 lab=nb1}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l_M3_2030 lab=vss}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l_M3_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -200 0 0 {name=M4 W=440 L=1 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l_M4_20-30 lab=vdd}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l_M4_-200 lab=pb1}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l_M4_2030 lab=fl}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l_M4_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -200 0 0 {name=M5 W=440 L=1 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l_M5_20-30 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l_M5_-200 lab=pb1}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l_M5_2030 lab=fr}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l_M5_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M6 W=260 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l_M6_20-30 lab=fl}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l_M6_-200 lab=pb2}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l_M6_2030 lab=cl}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l_M6_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -200 0 0 {name=M7 W=260 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l_M7_20-30 lab=fr}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l_M7_-200 lab=pb2}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l_M7_2030 lab=cr}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l_M7_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -200 0 0 {name=M6P W=120 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -230 0 1 {name=l_M6P_20-30 lab=cl}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l_M6P_-200 lab=pb3}
C {devices/lab_pin.sym} 2040 -170 0 1 {name=l_M6P_2030 lab=ol}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l_M6P_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M7P W=120 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l_M7P_20-30 lab=cr}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l_M7P_-200 lab=pb3}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l_M7P_2030 lab=out}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l_M7P_200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -400 0 0 {name=M8P W=60 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l_M8P_20-30 lab=ol}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l_M8P_-200 lab=nb3}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l_M8P_2030 lab=mg}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l_M8P_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -400 0 0 {name=M9P W=60 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l_M9P_20-30 lab=out}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l_M9P_-200 lab=nb3}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l_M9P_2030 lab=mr}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l_M9P_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -400 0 0 {name=M8 W=150 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l_M8_20-30 lab=mg}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l_M8_-200 lab=nb2}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l_M8_2030 lab=sl}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l_M8_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -400 0 0 {name=M9 W=150 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l_M9_20-30 lab=mr}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l_M9_-200 lab=nb2}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l_M9_2030 lab=sr}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l_M9_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M10 W=150 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l_M10_20-30 lab=sl}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l_M10_-200 lab=mg}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l_M10_2030 lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l_M10_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -400 0 0 {name=M11 W=150 L=1 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l_M11_20-30 lab=sr}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l_M11_-200 lab=mg}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l_M11_2030 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l_M11_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -400 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -430 0 1 {name=l_MB1_20-30 lab=nb1}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l_MB1_-200 lab=nb1}
C {devices/lab_pin.sym} 2040 -370 0 1 {name=l_MB1_2030 lab=vss}
C {devices/lab_pin.sym} 2040 -400 0 1 {name=l_MB1_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=MB2 W=16 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l_MB2_20-30 lab=pb1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l_MB2_-200 lab=nb1}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l_MB2_2030 lab=vss}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l_MB2_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -600 0 0 {name=MB3 W=55.04 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l_MB3_20-30 lab=vdd}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l_MB3_-200 lab=pb1}
C {devices/lab_pin.sym} 480 -570 0 1 {name=l_MB3_2030 lab=q1}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l_MB3_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -600 0 0 {name=MB4 W=54.8 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l_MB4_20-30 lab=q1}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l_MB4_-200 lab=pb2}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l_MB4_2030 lab=pb1}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l_MB4_200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -600 0 0 {name=MB5 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l_MB5_20-30 lab=pb2}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l_MB5_-200 lab=nb1}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l_MB5_2030 lab=vss}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l_MB5_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -600 0 0 {name=MB6 W=4.59 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l_MB6_20-30 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l_MB6_-200 lab=pb2}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l_MB6_2030 lab=q2}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l_MB6_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -600 0 0 {name=MB7 W=27.4 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l_MB7_20-30 lab=q2}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l_MB7_-200 lab=pb2}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l_MB7_2030 lab=pb2}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l_MB7_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -600 0 0 {name=MB8 W=27.52 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l_MB8_20-30 lab=vdd}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l_MB8_-200 lab=pb1}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l_MB8_2030 lab=q3}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l_MB8_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -600 0 0 {name=MB9 W=27.4 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -630 0 1 {name=l_MB9_20-30 lab=q3}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l_MB9_-200 lab=pb2}
C {devices/lab_pin.sym} 2040 -570 0 1 {name=l_MB9_2030 lab=nb2}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l_MB9_200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -800 0 0 {name=MB10 W=15.81 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l_MB10_20-30 lab=nb2}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l_MB10_-200 lab=nb2}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l_MB10_2030 lab=q4}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l_MB10_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -800 0 0 {name=MB11 W=2.63 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -830 0 1 {name=l_MB11_20-30 lab=q4}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l_MB11_-200 lab=nb2}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l_MB11_2030 lab=vss}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l_MB11_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -800 0 0 {name=MB12 W=13.76 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l_MB12_20-30 lab=vdd}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l_MB12_-200 lab=pb1}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l_MB12_2030 lab=q5}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l_MB12_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -800 0 0 {name=MB13 W=13.7 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l_MB13_20-30 lab=q5}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l_MB13_-200 lab=pb2}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l_MB13_2030 lab=nb3}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l_MB13_200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -800 0 0 {name=MB14 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l_MB14_20-30 lab=nb3}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l_MB14_-200 lab=nb3}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l_MB14_2030 lab=d1}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l_MB14_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -800 0 0 {name=MB15 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l_MB15_20-30 lab=d1}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l_MB15_-200 lab=d1}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l_MB15_2030 lab=vss}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l_MB15_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -800 0 0 {name=MB16 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -830 0 1 {name=l_MB16_20-30 lab=pb3}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l_MB16_-200 lab=nb1}
C {devices/lab_pin.sym} 1780 -770 0 1 {name=l_MB16_2030 lab=vss}
C {devices/lab_pin.sym} 1780 -800 0 1 {name=l_MB16_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -800 0 0 {name=MB17 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -830 0 1 {name=l_MB17_20-30 lab=d2}
C {devices/lab_pin.sym} 2000 -800 0 0 {name=l_MB17_-200 lab=pb3}
C {devices/lab_pin.sym} 2040 -770 0 1 {name=l_MB17_2030 lab=pb3}
C {devices/lab_pin.sym} 2040 -800 0 1 {name=l_MB17_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MB18 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l_MB18_20-30 lab=vdd}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l_MB18_-200 lab=d2}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l_MB18_2030 lab=d2}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l_MB18_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -1000 0 0 {name=MPD1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -1030 0 1 {name=l_MPD1_20-30 lab=vdd}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l_MPD1_-200 lab=pd}
C {devices/lab_pin.sym} 480 -970 0 1 {name=l_MPD1_2030 lab=pdb}
C {devices/lab_pin.sym} 480 -1000 0 1 {name=l_MPD1_200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -1000 0 0 {name=MPD2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l_MPD2_20-30 lab=pdb}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l_MPD2_-200 lab=pd}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l_MPD2_2030 lab=vss}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l_MPD2_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -1000 0 0 {name=MPD3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 1 {name=l_MPD3_20-30 lab=ibias}
C {devices/lab_pin.sym} 960 -1000 0 0 {name=l_MPD3_-200 lab=pdb}
C {devices/lab_pin.sym} 1000 -970 0 1 {name=l_MPD3_2030 lab=nb1}
C {devices/lab_pin.sym} 1000 -1000 0 1 {name=l_MPD3_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -1000 0 0 {name=MPD4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l_MPD4_20-30 lab=nb1}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l_MPD4_-200 lab=pd}
C {devices/lab_pin.sym} 1260 -970 0 1 {name=l_MPD4_2030 lab=vss}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l_MPD4_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -1000 0 0 {name=MPD5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l_MPD5_20-30 lab=nb2}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l_MPD5_-200 lab=pd}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l_MPD5_2030 lab=vss}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l_MPD5_200 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -1000 0 0 {name=MPD6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1030 0 1 {name=l_MPD6_20-30 lab=nb3}
C {devices/lab_pin.sym} 1740 -1000 0 0 {name=l_MPD6_-200 lab=pd}
C {devices/lab_pin.sym} 1780 -970 0 1 {name=l_MPD6_2030 lab=vss}
C {devices/lab_pin.sym} 1780 -1000 0 1 {name=l_MPD6_200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -1000 0 0 {name=MPD7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -1030 0 1 {name=l_MPD7_20-30 lab=vdd}
C {devices/lab_pin.sym} 2000 -1000 0 0 {name=l_MPD7_-200 lab=pdb}
C {devices/lab_pin.sym} 2040 -970 0 1 {name=l_MPD7_2030 lab=pb1}
C {devices/lab_pin.sym} 2040 -1000 0 1 {name=l_MPD7_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1200 0 0 {name=MPD8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l_MPD8_20-30 lab=vdd}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l_MPD8_-200 lab=pdb}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l_MPD8_2030 lab=pb2}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l_MPD8_200 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -1200 0 0 {name=MPD9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -1230 0 1 {name=l_MPD9_20-30 lab=vdd}
C {devices/lab_pin.sym} 440 -1200 0 0 {name=l_MPD9_-200 lab=pdb}
C {devices/lab_pin.sym} 480 -1170 0 1 {name=l_MPD9_2030 lab=pb3}
C {devices/lab_pin.sym} 480 -1200 0 1 {name=l_MPD9_200 lab=vdd}
