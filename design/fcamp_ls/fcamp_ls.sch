v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcamp_ls: fcamp powered down from 1.8 V logic through lshv} 0 -500 0 0 0.5 0.5 {}
T {pd_lv high, or vddl absent, powers the amplifier down} 0 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -360 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 40 -320 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 40 -280 0 1 {name=p_vddl lab=vddl}
C {devices/ipin.sym} 60 -240 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 60 -200 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 40 -160 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 60 -120 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} 60 -80 0 0 {name=p_pd_lv lab=pd_lv}
C {lshv/lshv.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 280 -60 3 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -60 3 1 {name=l2 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 300 60 3 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=pd_lv}
C {devices/lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=pd}
C {fcamp/fcamp.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 600 -50 3 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 50 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 20 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 40 0 0 {name=l11 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=out}
