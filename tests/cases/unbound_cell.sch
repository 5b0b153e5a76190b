v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {topologies/unbound.sym} 0 0 0 0 {name=x1
wn=0.5
}
