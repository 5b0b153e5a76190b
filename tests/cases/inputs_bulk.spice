* NW is an input and biases the NWell
.subckt inputs_bulk A NW Y VDD VSS
*.PININFO A:I NW:I Y:O VDD:B VSS:B
XMP Y A VDD NW sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
