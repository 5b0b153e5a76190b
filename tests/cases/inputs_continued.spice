* the source of XMN is on its continuation line
.subckt inputs_continued A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y A
* nodes of XMN go on below
+ A VSS sg13_lv_nmos
+ w=0.42u l=0.13u ng=1 m=1
.ends
