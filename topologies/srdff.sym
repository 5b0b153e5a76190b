v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1
wn_clk=0.74
wp_clk=1.12
wn_d=0.42
wp_d=0.42
wn_tg=0.42
wp_tg=0.42
wn_master=0.74
wp_master=1.00
wn_core=0.42
wp_core=0.42
wn_tgs=0.74
wp_tgs=1.00
wn_slave=0.42
wp_slave=0.30
wn_qb=0.74
wp_qb=1.12
wn_q=0.74
wp_q=1.12
nf_q=1
wn_si=0.15
wp_si=0.15
wn_local=0.30
wp_local=0.42
wn_write1=0.70
wn_write2=0.80
wn_saved=0.50
wn_save=0.42
wn_ret=0.15
wp_ret=0.15
l_ret=0.20
wn_so=0.15
wp_so=0.15
l_so=0.20"
}
V {}
S {}
E {}
L 4 -130 -100 -110 -100 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 20 -110 20 {}
L 4 -130 60 -110 60 {}
L 4 -130 100 -110 100 {}
L 4 110 -20 130 -20 {}
L 4 110 20 130 20 {}
L 7 -40 -160 -40 -140 {}
L 7 40 -160 40 -140 {}
L 7 0 140 0 160 {}
B 4 -110 -140 110 140 {}
B 5 -132.5 -102.5 -127.5 -97.5 {name=CLK dir=in}
B 5 -132.5 -62.5 -127.5 -57.5 {name=D dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=SI dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=A dir=in}
B 5 -132.5 57.5 -127.5 62.5 {name=B dir=in}
B 5 -132.5 97.5 -127.5 102.5 {name=RESTORE dir=in}
B 5 127.5 -22.5 132.5 -17.5 {name=Q dir=out}
B 5 127.5 17.5 132.5 22.5 {name=SO dir=out}
B 5 -42.5 -162.5 -37.5 -157.5 {name=VDD dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=VDDR dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
P 4 5 -110 -108 -102 -100 -110 -92 -110 -108 -110 -108 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {CLK} -104 -106 0 0 0.2 0.2 {}
T {D} -104 -66 0 0 0.2 0.2 {}
T {SI} -104 -26 0 0 0.2 0.2 {}
T {A} -104 14 0 0 0.2 0.2 {}
T {B} -104 54 0 0 0.2 0.2 {}
T {RESTORE} -104 94 0 0 0.2 0.2 {}
T {Q} 104 -26 0 1 0.2 0.2 {}
T {SO} 104 14 0 1 0.2 0.2 {}
T {VDD} -40 -136 0 0 0.2 0.2 {hcenter=true}
T {VDDR} 40 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
