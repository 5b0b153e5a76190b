* A through a kit resistor
.subckt inputs_resistor A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XR1 A a_r VSS rsil w=0.5e-6 l=0.5e-6 m=1 b=0
XMP Y a_r VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN Y a_r VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
