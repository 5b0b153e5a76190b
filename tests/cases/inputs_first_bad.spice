* A reaches a drain, B is clean
.subckt inputs_first_bad A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMK A Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
