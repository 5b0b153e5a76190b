v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {topologies/srdff.sym} 0 0 0 0 {name=x1
wn_clk=0.74
