v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1
wn=0.5"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
