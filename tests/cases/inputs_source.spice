* A on the source of a single NMOS
.subckt inputs_source G A Y VSS
*.PININFO G:I A:I Y:O VSS:B
XM1 Y G A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
