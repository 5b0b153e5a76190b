v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock} -160 -520 0 0 0.5 0.5 {}
T {Master, transparent while CLK is low} 400 -520 0 0 0.5 0.5 {}
T {Slave, transparent while CLK is high} 1200 -520 0 0 0.5 0.5 {}
T {Q driver} 2000 -520 0 0 0.5 0.5 {}
T {SI_N and RESTORE_N} -160 180 0 0 0.5 0.5 {}
T {Write networks into the slave} 400 180 0 0 0.5 0.5 {}
T {Retention latch on VDDR} 1440 180 0 0 0.5 0.5 {}
T {Save stacks} 2000 180 0 0 0.5 0.5 {}
T {SO driver on VDDR} 2560 180 0 0 0.5 0.5 {}
N -140 -400 -120 -400 {lab=CLK}
N -80 -400 -70 -400 {lab=VDD}
N -70 -450 -70 -400 {lab=VDD}
N -140 -300 -120 -300 {lab=CLK}
N -80 -300 -70 -300 {lab=VSS}
N -70 -300 -70 -250 {lab=VSS}
N -80 -450 -80 -430 {lab=VDD}
N -80 -450 -70 -450 {lab=VDD}
N -80 -270 -80 -250 {lab=VSS}
N -80 -250 -70 -250 {lab=VSS}
N -80 -370 -80 -330 {lab=clkn}
N 100 -400 120 -400 {lab=clkn}
N 160 -400 170 -400 {lab=VDD}
N 170 -450 170 -400 {lab=VDD}
N 100 -300 120 -300 {lab=clkn}
N 160 -300 170 -300 {lab=VSS}
N 170 -300 170 -250 {lab=VSS}
N 160 -450 160 -430 {lab=VDD}
N 160 -450 170 -450 {lab=VDD}
N 160 -270 160 -250 {lab=VSS}
N 160 -250 170 -250 {lab=VSS}
N 160 -370 160 -330 {lab=clkp}
N 420 -400 440 -400 {lab=clkn}
N 480 -400 490 -400 {lab=VSS}
N 490 -400 490 -320 {lab=VSS}
N 480 -450 480 -430 {lab=m1}
N 480 -450 490 -450 {lab=m1}
N 480 -370 480 -350 {lab=D}
N 420 -200 440 -200 {lab=clkp}
N 480 -200 490 -200 {lab=VDD}
N 490 -200 490 -120 {lab=VDD}
N 480 -250 480 -230 {lab=D}
N 480 -250 490 -250 {lab=D}
N 480 -170 480 -150 {lab=m1}
N 660 -400 680 -400 {lab=m1}
N 720 -400 730 -400 {lab=VDD}
N 730 -450 730 -400 {lab=VDD}
N 660 -300 680 -300 {lab=m1}
N 720 -300 730 -300 {lab=VSS}
N 730 -300 730 -250 {lab=VSS}
N 720 -450 720 -430 {lab=VDD}
N 720 -450 730 -450 {lab=VDD}
N 720 -270 720 -250 {lab=VSS}
N 720 -250 730 -250 {lab=VSS}
N 720 -370 720 -330 {lab=m2}
N 900 -400 920 -400 {lab=m2}
N 960 -400 970 -400 {lab=VDD}
N 970 -450 970 -400 {lab=VDD}
N 900 -300 920 -300 {lab=clkn}
N 960 -300 970 -300 {lab=VDD}
N 970 -400 970 -300 {lab=VDD}
N 900 -200 920 -200 {lab=clkp}
N 960 -200 970 -200 {lab=VSS}
N 970 -200 970 -100 {lab=VSS}
N 900 -100 920 -100 {lab=m2}
N 960 -100 970 -100 {lab=VSS}
N 970 -100 970 -50 {lab=VSS}
N 960 -450 960 -430 {lab=VDD}
N 960 -450 970 -450 {lab=VDD}
N 960 -70 960 -50 {lab=VSS}
N 960 -50 970 -50 {lab=VSS}
N 960 -370 960 -330 {lab=fmp}
N 960 -270 960 -230 {lab=m1}
N 960 -170 960 -130 {lab=fmn}
N 1220 -400 1240 -400 {lab=clkp}
N 1280 -400 1290 -400 {lab=VSS}
N 1290 -400 1290 -320 {lab=VSS}
N 1280 -450 1280 -430 {lab=s1}
N 1280 -450 1290 -450 {lab=s1}
N 1280 -370 1280 -350 {lab=m2}
N 1220 -200 1240 -200 {lab=clkn}
N 1280 -200 1290 -200 {lab=VDD}
N 1290 -200 1290 -120 {lab=VDD}
N 1280 -250 1280 -230 {lab=m2}
N 1280 -250 1290 -250 {lab=m2}
N 1280 -170 1280 -150 {lab=s1}
N 1460 -400 1480 -400 {lab=s1}
N 1520 -400 1530 -400 {lab=VDD}
N 1530 -450 1530 -400 {lab=VDD}
N 1460 -300 1480 -300 {lab=s1}
N 1520 -300 1530 -300 {lab=VSS}
N 1530 -300 1530 -250 {lab=VSS}
N 1520 -450 1520 -430 {lab=VDD}
N 1520 -450 1530 -450 {lab=VDD}
N 1520 -270 1520 -250 {lab=VSS}
N 1520 -250 1530 -250 {lab=VSS}
N 1520 -370 1520 -330 {lab=s2}
N 1700 -400 1720 -400 {lab=s2}
N 1760 -400 1770 -400 {lab=VDD}
N 1770 -450 1770 -400 {lab=VDD}
N 1700 -300 1720 -300 {lab=clkp}
N 1760 -300 1770 -300 {lab=VDD}
N 1770 -400 1770 -300 {lab=VDD}
N 1700 -200 1720 -200 {lab=clkn}
N 1760 -200 1770 -200 {lab=VSS}
N 1770 -200 1770 -100 {lab=VSS}
N 1700 -100 1720 -100 {lab=s2}
N 1760 -100 1770 -100 {lab=VSS}
N 1770 -100 1770 -50 {lab=VSS}
N 1760 -450 1760 -430 {lab=VDD}
N 1760 -450 1770 -450 {lab=VDD}
N 1760 -70 1760 -50 {lab=VSS}
N 1760 -50 1770 -50 {lab=VSS}
N 1760 -370 1760 -330 {lab=fsp}
N 1760 -270 1760 -230 {lab=s1}
N 1760 -170 1760 -130 {lab=fsn}
N 2020 -400 2040 -400 {lab=s1}
N 2080 -400 2090 -400 {lab=VDD}
N 2090 -450 2090 -400 {lab=VDD}
N 2020 -300 2040 -300 {lab=s1}
N 2080 -300 2090 -300 {lab=VSS}
N 2090 -300 2090 -250 {lab=VSS}
N 2080 -450 2080 -430 {lab=VDD}
N 2080 -450 2090 -450 {lab=VDD}
N 2080 -270 2080 -250 {lab=VSS}
N 2080 -250 2090 -250 {lab=VSS}
N 2080 -370 2080 -330 {lab=Q}
N -140 300 -120 300 {lab=SI}
N -80 300 -70 300 {lab=VDD}
N -70 250 -70 300 {lab=VDD}
N -140 400 -120 400 {lab=SI}
N -80 400 -70 400 {lab=VSS}
N -70 400 -70 450 {lab=VSS}
N -80 250 -80 270 {lab=VDD}
N -80 250 -70 250 {lab=VDD}
N -80 430 -80 450 {lab=VSS}
N -80 450 -70 450 {lab=VSS}
N -80 330 -80 370 {lab=si_n}
N 100 300 120 300 {lab=RESTORE}
N 160 300 170 300 {lab=VDD}
N 170 250 170 300 {lab=VDD}
N 100 400 120 400 {lab=RESTORE}
N 160 400 170 400 {lab=VSS}
N 170 400 170 450 {lab=VSS}
N 160 250 160 270 {lab=VDD}
N 160 250 170 250 {lab=VDD}
N 160 430 160 450 {lab=VSS}
N 160 450 170 450 {lab=VSS}
N 160 330 160 370 {lab=restore_n}
N 420 300 440 300 {lab=A}
N 480 300 490 300 {lab=VSS}
N 490 300 490 400 {lab=VSS}
N 420 400 440 400 {lab=restore_n}
N 480 400 490 400 {lab=VSS}
N 490 400 490 500 {lab=VSS}
N 420 500 440 500 {lab=SI}
N 480 500 490 500 {lab=VSS}
N 490 500 490 550 {lab=VSS}
N 480 250 480 270 {lab=s1}
N 480 250 490 250 {lab=s1}
N 480 530 480 550 {lab=VSS}
N 480 550 490 550 {lab=VSS}
N 480 330 480 370 {lab=w1}
N 480 430 480 470 {lab=ws1}
N 660 400 680 400 {lab=RESTORE}
N 720 400 730 400 {lab=VSS}
N 730 400 730 500 {lab=VSS}
N 660 500 680 500 {lab=r}
N 720 500 730 500 {lab=VSS}
N 730 500 730 550 {lab=VSS}
N 720 350 720 370 {lab=w1}
N 720 350 730 350 {lab=w1}
N 720 530 720 550 {lab=VSS}
N 720 550 730 550 {lab=VSS}
N 720 430 720 470 {lab=wr1}
N 900 300 920 300 {lab=A}
N 960 300 970 300 {lab=VSS}
N 970 300 970 400 {lab=VSS}
N 900 400 920 400 {lab=restore_n}
N 960 400 970 400 {lab=VSS}
N 970 400 970 500 {lab=VSS}
N 900 500 920 500 {lab=si_n}
N 960 500 970 500 {lab=VSS}
N 970 500 970 550 {lab=VSS}
N 960 250 960 270 {lab=s2}
N 960 250 970 250 {lab=s2}
N 960 530 960 550 {lab=VSS}
N 960 550 970 550 {lab=VSS}
N 960 330 960 370 {lab=w2}
N 960 430 960 470 {lab=ws2}
N 1140 400 1160 400 {lab=RESTORE}
N 1200 400 1210 400 {lab=VSS}
N 1210 400 1210 500 {lab=VSS}
N 1140 500 1160 500 {lab=r_n}
N 1200 500 1210 500 {lab=VSS}
N 1210 500 1210 550 {lab=VSS}
N 1200 350 1200 370 {lab=w2}
N 1200 350 1210 350 {lab=w2}
N 1200 530 1200 550 {lab=VSS}
N 1200 550 1210 550 {lab=VSS}
N 1200 430 1200 470 {lab=wr2}
N 1460 300 1480 300 {lab=r}
N 1520 300 1530 300 {lab=VDDR}
N 1530 250 1530 300 {lab=VDDR}
N 1460 400 1480 400 {lab=r}
N 1520 400 1530 400 {lab=VSS}
N 1530 400 1530 450 {lab=VSS}
N 1520 250 1520 270 {lab=VDDR}
N 1520 250 1530 250 {lab=VDDR}
N 1520 430 1520 450 {lab=VSS}
N 1520 450 1530 450 {lab=VSS}
N 1520 330 1520 370 {lab=r_n}
N 1700 300 1720 300 {lab=r_n}
N 1760 300 1770 300 {lab=VDDR}
N 1770 250 1770 300 {lab=VDDR}
N 1700 400 1720 400 {lab=r_n}
N 1760 400 1770 400 {lab=VSS}
N 1770 400 1770 450 {lab=VSS}
N 1760 250 1760 270 {lab=VDDR}
N 1760 250 1770 250 {lab=VDDR}
N 1760 430 1760 450 {lab=VSS}
N 1760 450 1770 450 {lab=VSS}
N 1760 330 1760 370 {lab=r}
N 2020 300 2040 300 {lab=B}
N 2080 300 2090 300 {lab=VSS}
N 2090 300 2090 400 {lab=VSS}
N 2020 400 2040 400 {lab=s2}
N 2080 400 2090 400 {lab=VSS}
N 2090 400 2090 450 {lab=VSS}
N 2080 250 2080 270 {lab=r_n}
N 2080 250 2090 250 {lab=r_n}
N 2080 430 2080 450 {lab=VSS}
N 2080 450 2090 450 {lab=VSS}
N 2080 330 2080 370 {lab=b1}
N 2260 300 2280 300 {lab=B}
N 2320 300 2330 300 {lab=VSS}
N 2330 300 2330 400 {lab=VSS}
N 2260 400 2280 400 {lab=s1}
N 2320 400 2330 400 {lab=VSS}
N 2330 400 2330 450 {lab=VSS}
N 2320 250 2320 270 {lab=r}
N 2320 250 2330 250 {lab=r}
N 2320 430 2320 450 {lab=VSS}
N 2320 450 2330 450 {lab=VSS}
N 2320 330 2320 370 {lab=b2}
N 2580 300 2600 300 {lab=r_n}
N 2640 300 2650 300 {lab=VDDR}
N 2650 250 2650 300 {lab=VDDR}
N 2580 400 2600 400 {lab=r_n}
N 2640 400 2650 400 {lab=VSS}
N 2650 400 2650 450 {lab=VSS}
N 2640 250 2640 270 {lab=VDDR}
N 2640 250 2650 250 {lab=VDDR}
N 2640 430 2640 450 {lab=VSS}
N 2640 450 2650 450 {lab=VSS}
N 2640 330 2640 370 {lab=SO}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=D}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SI}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=A}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=B}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=RESTORE}
C {opin.sym} -400 -160 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -120 0 0 {name=p8 lab=SO}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VDDR}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MP_ck1
l=0.13u
w="tcleval($\{wp_clk\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -400 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MN_ck1
l=0.13u
w="tcleval($\{wn_clk\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -300 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -70 -450 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -70 -250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -350 0 0 {name=l16 sig_type=std_logic lab=clkn}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -400 0 0 {name=MP_ck2
l=0.13u
w="tcleval($\{wp_clk\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -400 0 0 {name=l17 sig_type=std_logic lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MN_ck2
l=0.13u
w="tcleval($\{wn_clk\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -300 0 0 {name=l18 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 170 -450 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -350 0 0 {name=l21 sig_type=std_logic lab=clkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MN_tm
l=0.13u
w="tcleval($\{wn_tg\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -400 0 0 {name=l22 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 490 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 -450 0 1 {name=l24 sig_type=std_logic lab=m1}
C {lab_pin.sym} 480 -350 0 0 {name=l25 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MP_tm
l=0.13u
w="tcleval($\{wp_tg\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -200 0 0 {name=l26 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 490 -120 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 -250 0 1 {name=l28 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 -150 0 0 {name=l29 sig_type=std_logic lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP_im
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -400 0 0 {name=l30 sig_type=std_logic lab=m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MN_im
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -300 0 0 {name=l31 sig_type=std_logic lab=m1}
C {lab_pin.sym} 730 -450 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -250 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -350 0 0 {name=l34 sig_type=std_logic lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -400 0 0 {name=MP_fm2
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -400 0 0 {name=l35 sig_type=std_logic lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=MP_fm1
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -300 0 0 {name=l36 sig_type=std_logic lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=MN_fm1
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -200 0 0 {name=l37 sig_type=std_logic lab=clkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -100 0 0 {name=MN_fm2
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -100 0 0 {name=l38 sig_type=std_logic lab=m2}
C {lab_pin.sym} 970 -450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 -50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -350 0 0 {name=l41 sig_type=std_logic lab=fmp}
C {lab_pin.sym} 960 -250 0 0 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 960 -150 0 0 {name=l43 sig_type=std_logic lab=fmn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -400 0 0 {name=MN_ts
l=0.13u
w="tcleval($\{wn_tg\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1290 -320 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 -450 0 1 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 -350 0 0 {name=l47 sig_type=std_logic lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MP_ts
l=0.13u
w="tcleval($\{wp_tg\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1290 -120 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -250 0 1 {name=l50 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1280 -150 0 0 {name=l51 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MP_is
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -400 0 0 {name=l52 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MN_is
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -300 0 0 {name=l53 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1530 -450 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 -250 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -350 0 0 {name=l56 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -400 0 0 {name=MP_fs2
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -400 0 0 {name=l57 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 0 {name=MP_fs1
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -300 0 0 {name=l58 sig_type=std_logic lab=clkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -200 0 0 {name=MN_fs1
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -200 0 0 {name=l59 sig_type=std_logic lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -100 0 0 {name=MN_fs2
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -100 0 0 {name=l60 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1770 -450 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 -50 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -350 0 0 {name=l63 sig_type=std_logic lab=fsp}
C {lab_pin.sym} 1760 -250 0 0 {name=l64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1760 -150 0 0 {name=l65 sig_type=std_logic lab=fsn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -400 0 0 {name=MP_q
l=0.13u
w="tcleval($\{wp_q\}u)"
ng="tcleval($nf_q)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -400 0 0 {name=l66 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -300 0 0 {name=MN_q
l=0.13u
w="tcleval($\{wn_q\}u)"
ng="tcleval($nf_q)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -300 0 0 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2090 -450 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2090 -250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -350 0 0 {name=l70 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MP_si
l=0.13u
w="tcleval($\{wp_inv\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 300 0 0 {name=l71 sig_type=std_logic lab=SI}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MN_si
l=0.13u
w="tcleval($\{wn_inv\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 400 0 0 {name=l72 sig_type=std_logic lab=SI}
C {lab_pin.sym} -70 250 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -70 450 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 350 0 0 {name=l75 sig_type=std_logic lab=si_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 300 0 0 {name=MP_rs
l=0.13u
w="tcleval($\{wp_inv\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 300 0 0 {name=l76 sig_type=std_logic lab=RESTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 400 0 0 {name=MN_rs
l=0.13u
w="tcleval($\{wn_inv\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 400 0 0 {name=l77 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 170 250 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 450 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 350 0 0 {name=l80 sig_type=std_logic lab=restore_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=MN_wa1
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 300 0 0 {name=l81 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MN_ws1
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 400 0 0 {name=l82 sig_type=std_logic lab=restore_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=MN_wd1
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 500 0 0 {name=l83 sig_type=std_logic lab=SI}
C {lab_pin.sym} 490 250 0 1 {name=l84 sig_type=std_logic lab=s1}
C {lab_pin.sym} 490 550 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 350 0 0 {name=l86 sig_type=std_logic lab=w1}
C {lab_pin.sym} 480 450 0 0 {name=l87 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN_wr1
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 400 0 0 {name=l88 sig_type=std_logic lab=RESTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN_wq1
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 500 0 0 {name=l89 sig_type=std_logic lab=r}
C {lab_pin.sym} 730 350 0 1 {name=l90 sig_type=std_logic lab=w1}
C {lab_pin.sym} 730 550 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 450 0 0 {name=l92 sig_type=std_logic lab=wr1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MN_wa2
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 300 0 0 {name=l93 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MN_ws2
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 400 0 0 {name=l94 sig_type=std_logic lab=restore_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=MN_wd2
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 500 0 0 {name=l95 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 970 250 0 1 {name=l96 sig_type=std_logic lab=s2}
C {lab_pin.sym} 970 550 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 350 0 0 {name=l98 sig_type=std_logic lab=w2}
C {lab_pin.sym} 960 450 0 0 {name=l99 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=MN_wr2
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 400 0 0 {name=l100 sig_type=std_logic lab=RESTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 500 0 0 {name=MN_wq2
l=0.13u
w="tcleval($\{wn_write\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 500 0 0 {name=l101 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 1210 350 0 1 {name=l102 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1210 550 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 450 0 0 {name=l104 sig_type=std_logic lab=wr2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP_l1
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wp_ret\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 300 0 0 {name=l105 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN_l1
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wn_ret\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 400 0 0 {name=l106 sig_type=std_logic lab=r}
C {lab_pin.sym} 1530 250 0 1 {name=l107 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1530 450 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 350 0 0 {name=l109 sig_type=std_logic lab=r_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 300 0 0 {name=MP_l2
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wp_ret\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 300 0 0 {name=l110 sig_type=std_logic lab=r_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 400 0 0 {name=MN_l2
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wn_ret\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 400 0 0 {name=l111 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 1770 250 0 1 {name=l112 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1770 450 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 350 0 0 {name=l114 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 300 0 0 {name=MN_b1
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 300 0 0 {name=l115 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 400 0 0 {name=MN_bd1
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 400 0 0 {name=l116 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2090 250 0 1 {name=l117 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2090 450 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 350 0 0 {name=l119 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MN_b2
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 300 0 0 {name=l120 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN_bd2
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 400 0 0 {name=l121 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2330 250 0 1 {name=l122 sig_type=std_logic lab=r}
C {lab_pin.sym} 2330 450 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 350 0 0 {name=l124 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 300 0 0 {name=MP_so
l=0.13u
w="tcleval($\{wp_so\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 300 0 0 {name=l125 sig_type=std_logic lab=r_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 400 0 0 {name=MN_so
l=0.13u
w="tcleval($\{wn_so\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 400 0 0 {name=l126 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2650 250 0 1 {name=l127 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 2650 450 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 350 0 0 {name=l129 sig_type=std_logic lab=SO}
