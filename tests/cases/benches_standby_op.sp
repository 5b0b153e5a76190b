ovr_srdff_1 standby current from the operating point with VDDV collapsed

* Both sleeps of benches/retention.sp at their DC end point. The header is
* left out and VDDV is held at 0 V.

.param saved=1

* SUPPLIES
vvddr vddr 0 {vdd}
vvddr_next vddr_next 0 {vdd}
vvddv vddv 0 0

* INPUTS
vclk clk 0 0
vd d 0 {(1-saved)*vdd}
vsi si 0 0
va a 0 0
vb b 0 0
vrestore restore 0 0

* CELL AND SCAN NEIGHBOUR
xdut clk d si a b restore q so vddv vddr 0 ovr_srdff_1
xnext clk d so a 0 0 q_next so_next vddv vddr_next 0 ovr_srdff_1

* The neighbour is never saved and powers up holding 0 in the bench. Its
* latch is set here too, because left alone it settles at its metastable
* point and draws microamperes from its own VDDR.
.nodeset v(xdut.r)={saved*vdd} v(xdut.r_n)={(1-saved)*vdd}
.nodeset v(xnext.r)=0 v(xnext.r_n)={vdd}

.control
op
let current = -i(vvddr)*1e12
let latch = v(xdut.r)/v(vddr)
echo standby_saved1_pa = $&current
echo saved1_r_frac = $&latch
alterparam saved=0
reset
op
let current = -i(vvddr)*1e12
let latch = v(xdut.r)/v(vddr)
echo standby_saved0_pa = $&current
echo saved0_r_frac = $&latch
.endc

.end
