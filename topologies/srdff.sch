v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock} -160 -520 0 0 0.4 0.4 {}
T {D input inverter} 400 -520 0 0 0.4 0.4 {}
T {Master, transparent while CLK is low} 720 -520 0 0 0.4 0.4 {}
T {Slave, transparent while CLK is high} 1760 -520 0 0 0.4 0.4 {}
T {Q driver, buffered from s1} 2800 -520 0 0 0.4 0.4 {}
T {SI_N, SI_P and RESTORE_N} -160 180 0 0 0.4 0.4 {}
T {Write into s1 (Q = 0)} 640 180 0 0 0.4 0.4 {}
T {Write into s2 (Q = 1)} 1440 180 0 0 0.4 0.4 {}
T {Retention latch on VDDR} 2240 180 0 0 0.4 0.4 {}
T {Save stacks} 2800 180 0 0 0.4 0.4 {}
T {SO driver on VDDR} 3360 180 0 0 0.4 0.4 {}
N -120 -400 -140 -400 {lab=CLK}
N -80 -430 -80 -450 {lab=VDD}
N -80 -370 -80 -350 {lab=clkn}
N -80 -400 -60 -400 {lab=VDD}
N -120 -200 -140 -200 {lab=CLK}
N -80 -230 -80 -250 {lab=clkn}
N -80 -170 -80 -150 {lab=VSS}
N -80 -200 -60 -200 {lab=VSS}
N 120 -400 100 -400 {lab=clkn}
N 160 -430 160 -450 {lab=VDD}
N 160 -370 160 -350 {lab=clkp}
N 160 -400 180 -400 {lab=VDD}
N 120 -200 100 -200 {lab=clkn}
N 160 -230 160 -250 {lab=clkp}
N 160 -170 160 -150 {lab=VSS}
N 160 -200 180 -200 {lab=VSS}
N 440 -400 420 -400 {lab=D}
N 480 -430 480 -450 {lab=VDD}
N 480 -370 480 -350 {lab=d_n}
N 480 -400 500 -400 {lab=VDD}
N 440 -200 420 -200 {lab=D}
N 480 -230 480 -250 {lab=d_n}
N 480 -170 480 -150 {lab=VSS}
N 480 -200 500 -200 {lab=VSS}
N 760 -400 740 -400 {lab=clkn}
N 800 -430 800 -450 {lab=m1}
N 800 -370 800 -350 {lab=d_n}
N 800 -400 820 -400 {lab=VSS}
N 760 -200 740 -200 {lab=clkp}
N 800 -230 800 -250 {lab=d_n}
N 800 -170 800 -150 {lab=m1}
N 800 -200 820 -200 {lab=VDD}
N 1000 -400 980 -400 {lab=m1}
N 1040 -430 1040 -450 {lab=VDD}
N 1040 -370 1040 -350 {lab=m2}
N 1040 -400 1060 -400 {lab=VDD}
N 1000 -200 980 -200 {lab=m1}
N 1040 -230 1040 -250 {lab=m2}
N 1040 -170 1040 -150 {lab=VSS}
N 1040 -200 1060 -200 {lab=VSS}
N 1240 -400 1220 -400 {lab=m2}
N 1280 -430 1280 -450 {lab=VDD}
N 1280 -370 1280 -350 {lab=fmp}
N 1280 -400 1300 -400 {lab=VDD}
N 1240 -200 1220 -200 {lab=clkn}
N 1280 -230 1280 -250 {lab=fmp}
N 1280 -170 1280 -150 {lab=m1}
N 1280 -200 1300 -200 {lab=VDD}
N 1480 -400 1460 -400 {lab=clkp}
N 1520 -430 1520 -450 {lab=m1}
N 1520 -370 1520 -350 {lab=fmn}
N 1520 -400 1540 -400 {lab=VSS}
N 1480 -200 1460 -200 {lab=m2}
N 1520 -230 1520 -250 {lab=fmn}
N 1520 -170 1520 -150 {lab=VSS}
N 1520 -200 1540 -200 {lab=VSS}
N 1800 -400 1780 -400 {lab=clkp}
N 1840 -430 1840 -450 {lab=s1}
N 1840 -370 1840 -350 {lab=m2}
N 1840 -400 1860 -400 {lab=VSS}
N 1800 -200 1780 -200 {lab=clkn}
N 1840 -230 1840 -250 {lab=m2}
N 1840 -170 1840 -150 {lab=s1}
N 1840 -200 1860 -200 {lab=VDD}
N 2040 -400 2020 -400 {lab=s1}
N 2080 -430 2080 -450 {lab=VDD}
N 2080 -370 2080 -350 {lab=s2}
N 2080 -400 2100 -400 {lab=VDD}
N 2040 -200 2020 -200 {lab=s1}
N 2080 -230 2080 -250 {lab=s2}
N 2080 -170 2080 -150 {lab=VSS}
N 2080 -200 2100 -200 {lab=VSS}
N 2280 -400 2260 -400 {lab=s2}
N 2320 -430 2320 -450 {lab=VDD}
N 2320 -370 2320 -350 {lab=fsp}
N 2320 -400 2340 -400 {lab=VDD}
N 2280 -200 2260 -200 {lab=clkp}
N 2320 -230 2320 -250 {lab=fsp}
N 2320 -170 2320 -150 {lab=s1}
N 2320 -200 2340 -200 {lab=VDD}
N 2520 -400 2500 -400 {lab=clkn}
N 2560 -430 2560 -450 {lab=s1}
N 2560 -370 2560 -350 {lab=fsn}
N 2560 -400 2580 -400 {lab=VSS}
N 2520 -200 2500 -200 {lab=s2}
N 2560 -230 2560 -250 {lab=fsn}
N 2560 -170 2560 -150 {lab=VSS}
N 2560 -200 2580 -200 {lab=VSS}
N 2840 -400 2820 -400 {lab=s1}
N 2880 -430 2880 -450 {lab=VDD}
N 2880 -370 2880 -350 {lab=q_n}
N 2880 -400 2900 -400 {lab=VDD}
N 2840 -200 2820 -200 {lab=s1}
N 2880 -230 2880 -250 {lab=q_n}
N 2880 -170 2880 -150 {lab=VSS}
N 2880 -200 2900 -200 {lab=VSS}
N 3080 -400 3060 -400 {lab=q_n}
N 3120 -430 3120 -450 {lab=VDD}
N 3120 -370 3120 -350 {lab=Q}
N 3120 -400 3140 -400 {lab=VDD}
N 3080 -200 3060 -200 {lab=q_n}
N 3120 -230 3120 -250 {lab=Q}
N 3120 -170 3120 -150 {lab=VSS}
N 3120 -200 3140 -200 {lab=VSS}
N -120 300 -140 300 {lab=SI}
N -80 270 -80 250 {lab=VDD}
N -80 330 -80 350 {lab=si_n}
N -80 300 -60 300 {lab=VDD}
N -120 500 -140 500 {lab=SI}
N -80 470 -80 450 {lab=si_n}
N -80 530 -80 550 {lab=VSS}
N -80 500 -60 500 {lab=VSS}
N 120 300 100 300 {lab=si_n}
N 160 270 160 250 {lab=VDD}
N 160 330 160 350 {lab=si_p}
N 160 300 180 300 {lab=VDD}
N 120 500 100 500 {lab=si_n}
N 160 470 160 450 {lab=si_p}
N 160 530 160 550 {lab=VSS}
N 160 500 180 500 {lab=VSS}
N 360 300 340 300 {lab=RESTORE}
N 400 270 400 250 {lab=VDD}
N 400 330 400 350 {lab=restore_n}
N 400 300 420 300 {lab=VDD}
N 360 500 340 500 {lab=RESTORE}
N 400 470 400 450 {lab=restore_n}
N 400 530 400 550 {lab=VSS}
N 400 500 420 500 {lab=VSS}
N 680 300 660 300 {lab=A}
N 720 270 720 250 {lab=s1}
N 720 330 720 350 {lab=w1}
N 720 300 740 300 {lab=VSS}
N 680 500 660 500 {lab=restore_n}
N 720 470 720 450 {lab=w1}
N 720 530 720 550 {lab=ws1}
N 720 500 740 500 {lab=VSS}
N 920 300 900 300 {lab=si_n}
N 960 270 960 250 {lab=ws1}
N 960 330 960 350 {lab=VSS}
N 960 300 980 300 {lab=VSS}
N 920 500 900 500 {lab=RESTORE}
N 960 470 960 450 {lab=w1}
N 960 530 960 550 {lab=wr1}
N 960 500 980 500 {lab=VSS}
N 1160 300 1140 300 {lab=r_n}
N 1200 270 1200 250 {lab=wr1}
N 1200 330 1200 350 {lab=VSS}
N 1200 300 1220 300 {lab=VSS}
N 1480 300 1460 300 {lab=A}
N 1520 270 1520 250 {lab=s2}
N 1520 330 1520 350 {lab=w2}
N 1520 300 1540 300 {lab=VSS}
N 1480 500 1460 500 {lab=restore_n}
N 1520 470 1520 450 {lab=w2}
N 1520 530 1520 550 {lab=ws2}
N 1520 500 1540 500 {lab=VSS}
N 1720 300 1700 300 {lab=si_p}
N 1760 270 1760 250 {lab=ws2}
N 1760 330 1760 350 {lab=VSS}
N 1760 300 1780 300 {lab=VSS}
N 1720 500 1700 500 {lab=RESTORE}
N 1760 470 1760 450 {lab=w2}
N 1760 530 1760 550 {lab=wr2}
N 1760 500 1780 500 {lab=VSS}
N 1960 300 1940 300 {lab=r}
N 2000 270 2000 250 {lab=wr2}
N 2000 330 2000 350 {lab=VSS}
N 2000 300 2020 300 {lab=VSS}
N 2280 300 2260 300 {lab=r}
N 2320 270 2320 250 {lab=VDDR}
N 2320 330 2320 350 {lab=r_n}
N 2320 300 2340 300 {lab=VDDR}
N 2280 500 2260 500 {lab=r}
N 2320 470 2320 450 {lab=r_n}
N 2320 530 2320 550 {lab=VSS}
N 2320 500 2340 500 {lab=VSS}
N 2520 300 2500 300 {lab=r_n}
N 2560 270 2560 250 {lab=VDDR}
N 2560 330 2560 350 {lab=r}
N 2560 300 2580 300 {lab=VDDR}
N 2520 500 2500 500 {lab=r_n}
N 2560 470 2560 450 {lab=r}
N 2560 530 2560 550 {lab=VSS}
N 2560 500 2580 500 {lab=VSS}
N 2840 300 2820 300 {lab=B}
N 2880 270 2880 250 {lab=r_n}
N 2880 330 2880 350 {lab=b1}
N 2880 300 2900 300 {lab=VSS}
N 2840 500 2820 500 {lab=s1}
N 2880 470 2880 450 {lab=b1}
N 2880 530 2880 550 {lab=VSS}
N 2880 500 2900 500 {lab=VSS}
N 3080 300 3060 300 {lab=B}
N 3120 270 3120 250 {lab=r}
N 3120 330 3120 350 {lab=b2}
N 3120 300 3140 300 {lab=VSS}
N 3080 500 3060 500 {lab=s2}
N 3120 470 3120 450 {lab=b2}
N 3120 530 3120 550 {lab=VSS}
N 3120 500 3140 500 {lab=VSS}
N 3400 300 3380 300 {lab=r_n}
N 3440 270 3440 250 {lab=VDDR}
N 3440 330 3440 350 {lab=SO}
N 3440 300 3460 300 {lab=VDDR}
N 3400 500 3380 500 {lab=r_n}
N 3440 470 3440 450 {lab=SO}
N 3440 530 3440 550 {lab=VSS}
N 3440 500 3460 500 {lab=VSS}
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
C {lab_pin.sym} -140 -400 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -350 0 1 {name=l3 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -60 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MN_ck1
l=0.13u
w="tcleval($\{wn_clk\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -200 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -250 0 1 {name=l6 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -80 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -400 0 0 {name=MP_ck2
l=0.13u
w="tcleval($\{wp_clk\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -400 0 0 {name=l9 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 160 -450 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -350 0 1 {name=l11 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 180 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -200 0 0 {name=MN_ck2
l=0.13u
w="tcleval($\{wn_clk\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -200 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 160 -250 0 1 {name=l14 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 160 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 0 {name=MP_d
l=0.13u
w="tcleval($\{wp_d\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -400 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 -450 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -350 0 1 {name=l19 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 500 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=MN_d
l=0.13u
w="tcleval($\{wn_d\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -200 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 -250 0 1 {name=l22 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 480 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=MN_tm
l=0.13u
w="tcleval($\{wn_tg\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -400 0 0 {name=l25 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 800 -450 0 1 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 -350 0 1 {name=l27 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 820 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP_tm
l=0.13u
w="tcleval($\{wp_tg\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -200 0 0 {name=l29 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 800 -250 0 1 {name=l30 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 800 -150 0 1 {name=l31 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=MP_im
l=0.13u
w="tcleval($\{wp_master\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -400 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1040 -450 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -350 0 1 {name=l35 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1060 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -200 0 0 {name=MN_im
l=0.13u
w="tcleval($\{wn_master\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -200 0 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1040 -250 0 1 {name=l38 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1040 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=MP_fm2
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -400 0 0 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1280 -450 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -350 0 1 {name=l43 sig_type=std_logic lab=fmp}
C {lab_pin.sym} 1300 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MP_fm1
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -200 0 0 {name=l45 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1280 -250 0 1 {name=l46 sig_type=std_logic lab=fmp}
C {lab_pin.sym} 1280 -150 0 1 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1300 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MN_fm1
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -400 0 0 {name=l49 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1520 -450 0 1 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 -350 0 1 {name=l51 sig_type=std_logic lab=fmn}
C {lab_pin.sym} 1540 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MN_fm2
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -200 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1520 -250 0 1 {name=l54 sig_type=std_logic lab=fmn}
C {lab_pin.sym} 1520 -150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -400 0 0 {name=MN_ts
l=0.13u
w="tcleval($\{wn_tgs\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -400 0 0 {name=l57 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1840 -450 0 1 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1840 -350 0 1 {name=l59 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1860 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -200 0 0 {name=MP_ts
l=0.13u
w="tcleval($\{wp_tgs\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -200 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1840 -250 0 1 {name=l62 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1840 -150 0 1 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1860 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -400 0 0 {name=MP_is
l=0.13u
w="tcleval($\{wp_slave\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -400 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2080 -450 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -350 0 1 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 -400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -200 0 0 {name=MN_is
l=0.13u
w="tcleval($\{wn_slave\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -200 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2080 -250 0 1 {name=l70 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2080 -150 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MP_fs2
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -400 0 0 {name=l73 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2320 -450 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -350 0 1 {name=l75 sig_type=std_logic lab=fsp}
C {lab_pin.sym} 2340 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MP_fs1
l=0.13u
w="tcleval($\{wp_core\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -200 0 0 {name=l77 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 2320 -250 0 1 {name=l78 sig_type=std_logic lab=fsp}
C {lab_pin.sym} 2320 -150 0 1 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2340 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -400 0 0 {name=MN_fs1
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -400 0 0 {name=l81 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2560 -450 0 1 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2560 -350 0 1 {name=l83 sig_type=std_logic lab=fsn}
C {lab_pin.sym} 2580 -400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -200 0 0 {name=MN_fs2
l=0.13u
w="tcleval($\{wn_core\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -200 0 0 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2560 -250 0 1 {name=l86 sig_type=std_logic lab=fsn}
C {lab_pin.sym} 2560 -150 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -400 0 0 {name=MP_qb
l=0.13u
w="tcleval($\{wp_qb\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -400 0 0 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2880 -450 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -350 0 1 {name=l91 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2900 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -200 0 0 {name=MN_qb
l=0.13u
w="tcleval($\{wn_qb\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -200 0 0 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2880 -250 0 1 {name=l94 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2880 -150 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=MP_q
l=0.13u
w="tcleval($\{wp_q\}u)"
ng="tcleval($nf_q)"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3060 -400 0 0 {name=l97 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 3120 -450 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -350 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3140 -400 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=MN_q
l=0.13u
w="tcleval($\{wn_q\}u)"
ng="tcleval($nf_q)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3060 -200 0 0 {name=l101 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 3120 -250 0 1 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3120 -150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 -200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MP_si
l=0.13u
w="tcleval($\{wp_si\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 300 0 0 {name=l105 sig_type=std_logic lab=SI}
C {lab_pin.sym} -80 250 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 350 0 1 {name=l107 sig_type=std_logic lab=si_n}
C {lab_pin.sym} -60 300 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MN_si
l=0.13u
w="tcleval($\{wn_si\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 500 0 0 {name=l109 sig_type=std_logic lab=SI}
C {lab_pin.sym} -80 450 0 1 {name=l110 sig_type=std_logic lab=si_n}
C {lab_pin.sym} -80 550 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 500 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 300 0 0 {name=MP_sp
l=0.13u
w="tcleval($\{wp_local\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 300 0 0 {name=l113 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 160 250 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 350 0 1 {name=l115 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 180 300 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 500 0 0 {name=MN_sp
l=0.13u
w="tcleval($\{wn_local\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 500 0 0 {name=l117 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 160 450 0 1 {name=l118 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 160 550 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 500 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 0 0 {name=MP_rs
l=0.13u
w="tcleval($\{wp_local\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 300 0 0 {name=l121 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 400 250 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 350 0 1 {name=l123 sig_type=std_logic lab=restore_n}
C {lab_pin.sym} 420 300 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 500 0 0 {name=MN_rs
l=0.13u
w="tcleval($\{wn_local\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 500 0 0 {name=l125 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 400 450 0 1 {name=l126 sig_type=std_logic lab=restore_n}
C {lab_pin.sym} 400 550 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN_wa1
l=0.13u
w="tcleval($\{wn_write1\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 300 0 0 {name=l129 sig_type=std_logic lab=A}
C {lab_pin.sym} 720 250 0 1 {name=l130 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 350 0 1 {name=l131 sig_type=std_logic lab=w1}
C {lab_pin.sym} 740 300 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN_ws1
l=0.13u
w="tcleval($\{wn_write1\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 500 0 0 {name=l133 sig_type=std_logic lab=restore_n}
C {lab_pin.sym} 720 450 0 1 {name=l134 sig_type=std_logic lab=w1}
C {lab_pin.sym} 720 550 0 1 {name=l135 sig_type=std_logic lab=ws1}
C {lab_pin.sym} 740 500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MN_wd1
l=0.13u
w="tcleval($\{wn_write1\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 300 0 0 {name=l137 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 960 250 0 1 {name=l138 sig_type=std_logic lab=ws1}
C {lab_pin.sym} 960 350 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=MN_wr1
l=0.13u
w="tcleval($\{wn_write1\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 500 0 0 {name=l141 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 960 450 0 1 {name=l142 sig_type=std_logic lab=w1}
C {lab_pin.sym} 960 550 0 1 {name=l143 sig_type=std_logic lab=wr1}
C {lab_pin.sym} 980 500 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=MN_wq1
l=0.13u
w="tcleval($\{wn_saved\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 300 0 0 {name=l145 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 1200 250 0 1 {name=l146 sig_type=std_logic lab=wr1}
C {lab_pin.sym} 1200 350 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN_wa2
l=0.13u
w="tcleval($\{wn_write2\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 300 0 0 {name=l149 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 250 0 1 {name=l150 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1520 350 0 1 {name=l151 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1540 300 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MN_ws2
l=0.13u
w="tcleval($\{wn_write2\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 500 0 0 {name=l153 sig_type=std_logic lab=restore_n}
C {lab_pin.sym} 1520 450 0 1 {name=l154 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1520 550 0 1 {name=l155 sig_type=std_logic lab=ws2}
C {lab_pin.sym} 1540 500 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 300 0 0 {name=MN_wd2
l=0.13u
w="tcleval($\{wn_write2\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 300 0 0 {name=l157 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 1760 250 0 1 {name=l158 sig_type=std_logic lab=ws2}
C {lab_pin.sym} 1760 350 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 500 0 0 {name=MN_wr2
l=0.13u
w="tcleval($\{wn_write2\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 500 0 0 {name=l161 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1760 450 0 1 {name=l162 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1760 550 0 1 {name=l163 sig_type=std_logic lab=wr2}
C {lab_pin.sym} 1780 500 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=MN_wq2
l=0.13u
w="tcleval($\{wn_saved\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 300 0 0 {name=l165 sig_type=std_logic lab=r}
C {lab_pin.sym} 2000 250 0 1 {name=l166 sig_type=std_logic lab=wr2}
C {lab_pin.sym} 2000 350 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MP_l1
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wp_ret\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 300 0 0 {name=l169 sig_type=std_logic lab=r}
C {lab_pin.sym} 2320 250 0 1 {name=l170 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 2320 350 0 1 {name=l171 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2340 300 0 1 {name=l172 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MN_l1
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wn_ret\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 500 0 0 {name=l173 sig_type=std_logic lab=r}
C {lab_pin.sym} 2320 450 0 1 {name=l174 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2320 550 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 500 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 300 0 0 {name=MP_l2
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wp_ret\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2500 300 0 0 {name=l177 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2560 250 0 1 {name=l178 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 2560 350 0 1 {name=l179 sig_type=std_logic lab=r}
C {lab_pin.sym} 2580 300 0 1 {name=l180 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 500 0 0 {name=MN_l2
l="tcleval($\{l_ret\}u)"
w="tcleval($\{wn_ret\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 500 0 0 {name=l181 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2560 450 0 1 {name=l182 sig_type=std_logic lab=r}
C {lab_pin.sym} 2560 550 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 500 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 300 0 0 {name=MN_b1
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 300 0 0 {name=l185 sig_type=std_logic lab=B}
C {lab_pin.sym} 2880 250 0 1 {name=l186 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 2880 350 0 1 {name=l187 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2900 300 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 500 0 0 {name=MN_bd1
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 500 0 0 {name=l189 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2880 450 0 1 {name=l190 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2880 550 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 500 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=MN_b2
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3060 300 0 0 {name=l193 sig_type=std_logic lab=B}
C {lab_pin.sym} 3120 250 0 1 {name=l194 sig_type=std_logic lab=r}
C {lab_pin.sym} 3120 350 0 1 {name=l195 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3140 300 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=MN_bd2
l=0.13u
w="tcleval($\{wn_save\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3060 500 0 0 {name=l197 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3120 450 0 1 {name=l198 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3120 550 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 500 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 300 0 0 {name=MP_so
l="tcleval($\{l_so\}u)"
w="tcleval($\{wp_so\}u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 300 0 0 {name=l201 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 3440 250 0 1 {name=l202 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 3440 350 0 1 {name=l203 sig_type=std_logic lab=SO}
C {lab_pin.sym} 3460 300 0 1 {name=l204 sig_type=std_logic lab=VDDR}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 500 0 0 {name=MN_so
l="tcleval($\{l_so\}u)"
w="tcleval($\{wn_so\}u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 500 0 0 {name=l205 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 3440 450 0 1 {name=l206 sig_type=std_logic lab=SO}
C {lab_pin.sym} 3440 550 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 500 0 1 {name=l208 sig_type=std_logic lab=VSS}
