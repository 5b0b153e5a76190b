ovr_srdff_1 clock to Q at 0.3294 ns clock slew into 64.8 fF, a second simulation of the Liberty figure

.param ramp=0.549n   $ rail to rail, 0.3294 ns from 20 to 80 %

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUTS
* A writes a 0 through the scan path first, so that the first clock edge
* raises Q and the second lowers it.
va a 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
vclk clk 0 pwl(0 0
+ 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0
+ 5n 0 {5n+ramp} {vdd})
vd d 0 pwl(0 {vdd} 3.6n {vdd} 3.65n 0)

* CELL AND LOAD
xdut clk d 0 a 0 0 q so vdd vdd 0 ovr_srdff_1
cq q 0 64.8f

.tran 1p 9n 0 2p

.meas tran rise trig v(clk) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran fall trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1
.meas tran rise_ns param='rise*1e9'
.meas tran fall_ns param='fall*1e9'

.end
