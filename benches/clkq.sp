ovr_srdff_1 and sg13g2_sdfrbpq_1 clock to Q, each into three sg13g2_inv_1

.param ramp=0.125n   $ rail to rail, 0.1 ns from 10 to 90 %

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUTS
* The first rising edge loads a 1 and the second a 0.
vclk clk 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0
+ 7n 0 {7n+ramp} {vdd} 9n {vdd} {9n+ramp} 0)
vd d 0 pwl(0 {vdd} 5n {vdd} {5n+ramp} 0)

* CELLS AND LOADS
xdut clk d 0 0 0 0 q so vdd vdd 0 ovr_srdff_1
xkit q_kit clk d vdd 0 0 vdd 0 sg13g2_sdfrbpq_1
xload1 load1 q vdd 0 sg13g2_inv_1
xload2 load2 q vdd 0 sg13g2_inv_1
xload3 load3 q vdd 0 sg13g2_inv_1
xload_kit1 load_kit1 q_kit vdd 0 sg13g2_inv_1
xload_kit2 load_kit2 q_kit vdd 0 sg13g2_inv_1
xload_kit3 load_kit3 q_kit vdd 0 sg13g2_inv_1

.tran 1p 11n 0 4p

* CLOCK TO Q AT 50 %
.meas tran rise trig v(clk) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran fall trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1
.meas tran kit_rise trig v(clk) val='vdd/2' rise=1 targ v(q_kit) val='vdd/2' rise=1
.meas tran kit_fall trig v(clk) val='vdd/2' rise=2 targ v(q_kit) val='vdd/2' fall=1
.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran rise_slack_ps param='(kit_rise-rise)*1e12'
.meas tran fall_slack_ps param='(kit_fall-fall)*1e12'

.end
