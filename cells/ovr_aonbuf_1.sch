v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {topologies/aonbuf.sym} 0 0 0 0 {name=x1
wn_in=0.30
wp_in=0.42
wn_out=0.42
wp_out=0.58
}
