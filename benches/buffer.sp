ovr_aonbuf_1 and sg13g2_buf_1, each driving the B net of an eight-bit scan chain

.param ramp=0.125n   $ rail to rail, 0.1 ns from 10 to 90 %

* B NET OF THE CHAIN
* 60 um of Metal2 at the set_layer_rc values of the ihp-sg13g2 platform in
* OpenROAD-flow-scripts (2.53519 ohm and 0.169121 fF per um), split into
* eight segments of 7.5 um with one B pin at the end of each. CLK, A and
* RESTORE are held low.
.param segment_r={7.5*2.53519}
.param segment_c={7.5*0.169121e-15}
.subckt chain_b b vdd vss
r1 b b1 {segment_r}
c1 b1 vss {segment_c}
r2 b1 b2 {segment_r}
c2 b2 vss {segment_c}
r3 b2 b3 {segment_r}
c3 b3 vss {segment_c}
r4 b3 b4 {segment_r}
c4 b4 vss {segment_c}
r5 b4 b5 {segment_r}
c5 b5 vss {segment_c}
r6 b5 b6 {segment_r}
c6 b6 vss {segment_c}
r7 b6 b7 {segment_r}
c7 b7 vss {segment_c}
r8 b7 b8 {segment_r}
c8 b8 vss {segment_c}
xbit1 vss vss vss vss b1 vss q1 so1 vdd vdd vss ovr_srdff_1
xbit2 vss vss so1 vss b2 vss q2 so2 vdd vdd vss ovr_srdff_1
xbit3 vss vss so2 vss b3 vss q3 so3 vdd vdd vss ovr_srdff_1
xbit4 vss vss so3 vss b4 vss q4 so4 vdd vdd vss ovr_srdff_1
xbit5 vss vss so4 vss b5 vss q5 so5 vdd vdd vss ovr_srdff_1
xbit6 vss vss so5 vss b6 vss q6 so6 vdd vdd vss ovr_srdff_1
xbit7 vss vss so6 vss b7 vss q7 so7 vdd vdd vss ovr_srdff_1
xbit8 vss vss so7 vss b8 vss q8 so8 vdd vdd vss ovr_srdff_1
.ends

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUT
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* BUFFERS AND LOADS
xdut in x vdd vdd 0 ovr_aonbuf_1
xkit x_kit in vdd 0 sg13g2_buf_1
xchain x vdd 0 chain_b
xchain_kit x_kit vdd 0 chain_b

.tran 1p 5n 0 4p

* DELAY AT 50 %
.meas tran rise trig v(in) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran fall trig v(in) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran kit_rise trig v(in) val='vdd/2' rise=1 targ v(x_kit) val='vdd/2' rise=1
.meas tran kit_fall trig v(in) val='vdd/2' fall=1 targ v(x_kit) val='vdd/2' fall=1

* SLEW FROM 20 TO 80 %
.meas tran rise_slew trig v(x) val='0.2*vdd' rise=1 targ v(x) val='0.8*vdd' rise=1
.meas tran fall_slew trig v(x) val='0.8*vdd' fall=1 targ v(x) val='0.2*vdd' fall=1
.meas tran kit_rise_slew trig v(x_kit) val='0.2*vdd' rise=1 targ v(x_kit) val='0.8*vdd' rise=1
.meas tran kit_fall_slew trig v(x_kit) val='0.8*vdd' fall=1 targ v(x_kit) val='0.2*vdd' fall=1

.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran rise_slew_ps param='rise_slew*1e12'
.meas tran fall_slew_ps param='fall_slew*1e12'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran kit_rise_slew_ps param='kit_rise_slew*1e12'
.meas tran kit_fall_slew_ps param='kit_fall_slew*1e12'

* OVR_AONBUF_1 LESS SG13G2_BUF_1
.meas tran rise_over_kit_ps param='(rise-kit_rise)*1e12'
.meas tran fall_over_kit_ps param='(fall-kit_fall)*1e12'
.meas tran rise_slew_over_kit_ps param='(rise_slew-kit_rise_slew)*1e12'
.meas tran fall_slew_over_kit_ps param='(fall_slew-kit_fall_slew)*1e12'

.end
