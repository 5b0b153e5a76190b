v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1
wn_in=0.30
wp_in=0.42
wn_out=0.42
wp_out=0.58"
}
V {}
S {}
E {}
L 4 -130 0 -110 0 {}
L 4 110 0 130 0 {}
L 7 -40 -100 -40 -80 {}
L 7 40 -100 40 -80 {}
L 7 0 80 0 100 {}
B 4 -110 -80 110 80 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=A dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=X dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout feedthrough=yes}
B 5 37.5 -102.5 42.5 -97.5 {name=VDDR dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 2 0 0 0.25 0.25 {hcenter=true}
T {A} -104 -6 0 0 0.2 0.2 {}
T {X} 104 -6 0 1 0.2 0.2 {}
T {VDD} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {VDDR} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
