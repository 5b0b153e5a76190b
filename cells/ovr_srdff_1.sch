v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {topologies/srdff.sym} 0 0 0 0 {name=x1
wn_clk=0.74
wp_clk=1.12
wn_d=0.42
wp_d=0.42
wn_tg=0.42
wp_tg=0.42
wn_master=0.74
wp_master=1.12
wn_core=0.36
wp_core=0.40
wn_tgs=0.74
wp_tgs=1.12
wn_slave=0.30
wp_slave=0.30
wn_qb=0.74
wp_qb=1.12
wn_q=0.55
wp_q=1.12
nf_q=1
wn_si=0.15
wp_si=0.15
wn_local=0.30
wp_local=0.42
wn_write1=0.70
wn_write2=0.80
wn_saved=0.56
wn_save=0.30
wn_ret=0.15
wp_ret=0.15
l_ret=0.20
wn_so=0.15
wp_so=0.15
l_so=0.20
}
