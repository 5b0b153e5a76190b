v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input inverter, on VDDR} -160 -520 0 0 0.4 0.4 {}
T {Output inverter, on VDDR} 240 -520 0 0 0.4 0.4 {}
T {VDD crosses the cell on its rail and reaches no device} -160 -40 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {opin.sym} -400 -360 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDDR}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
N -120 -400 -140 -400 {lab=A}
N -80 -430 -80 -450 {lab=VDDR}
N -80 -370 -80 -350 {lab=A_N}
N -80 -400 -60 -400 {lab=VDDR}
N -120 -200 -140 -200 {lab=A}
N -80 -230 -80 -250 {lab=A_N}
N -80 -170 -80 -150 {lab=VSS}
N -80 -200 -60 -200 {lab=VSS}
N 280 -400 260 -400 {lab=A_N}
N 320 -430 320 -450 {lab=VDDR}
N 320 -370 320 -350 {lab=X}
N 320 -400 340 -400 {lab=VDDR}
N 280 -200 260 -200 {lab=A_N}
N 320 -230 320 -250 {lab=X}
N 320 -170 320 -150 {lab=VSS}
N 320 -200 340 -200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MP_in
l=0.13u
w="tcleval($\{wp_in\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MN_in
l=0.13u
w="tcleval($\{wn_in\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP_out
l=0.13u
w="tcleval($\{wp_out\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN_out
l=0.13u
w="tcleval($\{wn_out\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -400 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 -450 0 1 {name=l2 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -80 -350 0 1 {name=l3 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -60 -400 0 1 {name=l4 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -140 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 -250 0 1 {name=l6 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -80 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -400 0 0 {name=l9 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 -450 0 1 {name=l10 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 320 -350 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 -400 0 1 {name=l12 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 260 -200 0 0 {name=l13 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 -250 0 1 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
