v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {topologies/srdff.sym} 0 0 0 0 {name=x1
wn_clk=wide
wp_clk=1.12
wn_tg=0.42
wp_tg=0.42
wn_core=0.42
wp_core=0.42
wn_q=0.74
wp_q=1.12
nf_q=1
wn_inv=0.42
wp_inv=0.42
wn_write=1.0
wn_save=0.42
wn_ret=0.30
wp_ret=0.30
l_ret=0.20
wn_so=0.42
wp_so=0.42
}
