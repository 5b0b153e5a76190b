ovr_srdff_1 saved 1 when B falls late against a rising CLK

* SUPPLIES
vvdd vdd 0 {vdd}
vvddr vddr 0 {vdd}

* INPUTS
* Each case captures a 1, sets D to 0, saves with B and then restarts CLK.
* early: B falls 1 ns before CLK rises (legal)
* cross: B crosses 50 % with CLK, falling in 0.375 ns (0.3 ns from 90 to 10 %)
* late: B falls 0.5 ns after CLK rises
vclk clk 0 pwl(0 0
+ 1n 0 1.125n {vdd} 2n {vdd} 2.125n 0
+ 6n 0 6.125n {vdd} 7n {vdd} 7.125n 0
+ 9n 0 9.125n {vdd} 10n {vdd} 10.125n 0
+ 13n 0 13.125n {vdd} 14n {vdd} 14.125n 0
+ 16n 0 16.125n {vdd} 17n {vdd} 17.125n 0
+ 20n 0 20.125n {vdd} 21n {vdd} 21.125n 0)
vd d 0 pwl(0 {vdd}
+ 2.5n {vdd} 2.625n 0
+ 8n 0 8.125n {vdd} 10.5n {vdd} 10.625n 0
+ 15n 0 15.125n {vdd} 17.5n {vdd} 17.625n 0)
vb b 0 pwl(0 0
+ 3.5n 0 3.625n {vdd} 5n {vdd} 5.125n 0
+ 11.5n 0 11.625n {vdd} 12.875n {vdd} 13.25n 0
+ 18.5n 0 18.625n {vdd} 20.5n {vdd} 20.625n 0)

* DEVICE UNDER TEST
xdut clk d 0 0 b 0 q so vdd vddr 0 ovr_srdff_1
cq q 0 8.6f   $ three sg13g2_inv_1 inputs
cso so 0 8.6f

.tran 5p 23n

* SAVED VALUE
.meas tran early_so_frac find par('v(so)/vdd') at=8.5n
.meas tran cross_so_frac find par('v(so)/vdd') at=15.5n
.meas tran late_so_frac find par('v(so)/vdd') at=22.5n

.end
