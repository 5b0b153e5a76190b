* D enters through a transmission gate
.subckt inputs_tgate CLK CLKB D Y VDD VSS
*.PININFO CLK:I CLKB:I D:I Y:O VDD:B VSS:B
XMN_tg Y CLK D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP_tg D CLKB Y VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends
