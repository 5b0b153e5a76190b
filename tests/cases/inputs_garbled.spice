.subckt inputs_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y A w=0.42u VSS VSS sg13_lv_nmos l=0.13u ng=1 m=1
.ends
