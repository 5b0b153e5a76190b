v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=Y}
N 20 30 20 50 {lab=VSS}
N 20 0 40 0 {lab=VSS}
N -40 0 -20 0 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_a
l="tcleval($\{l_undeclared\}u)"
w="tcleval($\{wn\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=G}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=G}
C {opin.sym} -200 -20 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 20 0 0 {name=p3 lab=VSS}
