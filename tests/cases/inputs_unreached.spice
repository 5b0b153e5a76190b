* B is an input that no device uses
.subckt inputs_unreached A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
