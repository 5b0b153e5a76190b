ovr_srdff_1 one A pulse over the opposite value

* The test sets width (50 % to 50 %), value and restore. The sequence is
* that of benches/write_margin.sp: capture the value, save it with B,
* capture the opposite value, then pulse A.

.param ramp=0.125n   $ rail to rail
.param edge={min(ramp, (ramp+width)/2)}
.param top={vdd*edge/ramp}
.param flat={max(width-ramp, 0.1p)}

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUTS
* A pulse narrower than the ramp is a triangle on the same slope, so its
* 50 % points are still the given width apart.
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0 5n 0 {5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vd d 0 pwl(0 {value*vdd} 4n {value*vdd} {4n+ramp} {(1-value)*vdd})
vb b 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 3.6n {vdd} {3.6n+ramp} 0)
vsi si 0 {(restore ? 1-value : value)*vdd}
vrestore restore 0 {restore*vdd}
va a 0 pwl(0 0 7n 0 {7n+edge} {top} {7n+edge+flat} {top} {7n+2*edge+flat} 0)

* CELL
xdut clk d si a b restore q so vdd vdd 0 ovr_srdff_1
cq q 0 8.6f   $ three sg13g2_inv_1 inputs

.tran 5p 11n 0 20p

.meas tran before_frac find par('v(q)/vdd') at=6.9n
.meas tran after_frac find par('v(q)/vdd') at=10.5n

.end
