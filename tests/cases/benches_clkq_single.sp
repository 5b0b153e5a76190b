ovr_srdff_1 alone into three sg13g2_inv_1, CLK and Q written out

.param ramp=0.125n   $ rail to rail, as in benches/clkq.sp

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUTS
* The first rising edge loads a 1 and the second a 0.
vclk clk 0 pwl(0 0
+ 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0
+ 5n 0 {5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)
vd d 0 pwl(0 {vdd} 4n {vdd} {4n+ramp} 0)

* CELL AND LOADS
xdut clk d 0 0 0 0 q so vdd vdd 0 ovr_srdff_1
xload1 load1 q vdd 0 sg13g2_inv_1
xload2 load2 q vdd 0 sg13g2_inv_1
xload3 load3 q vdd 0 sg13g2_inv_1

* A 4 ps step is within 0.1 ps of a 1 ps step. At the 20 ps step of
* benches/clkq.sp both delays come out about 2 ps later.
.control
set wr_singlescale
set wr_vecnames
tran 1p 9n 0 4p
wrdata clkq.txt v(clk) v(q)
.endc

.end
