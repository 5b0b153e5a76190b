ovr_srdff_1 save, sleep, wake and restore of both values

* Run 1 (from 0) saves a 1 and run 2 (from run2) saves a 0. Each run
* captures the value, saves it with B, loads the opposite value with CLK,
* sleeps, wakes, writes the opposite value by scan and then restores.
* D stays at 1 through the whole second sleep. Figures near the ground
* rail are magnitudes, because ngspice settles such nodes a few microvolts
* below 0 V.

.param ramp=0.125n   $ rail to rail, 0.1 ns from 10 to 90 %
.param sleep_on=10n sleep_off=20u
.param wake={sleep_off+20n}   $ VDDV is back above 99 % by then
.param run2={wake+50n}

* Sleep is long because the floating nodes of the collapsed domain take
* microseconds to settle, and the standby current with them.

* SUPPLIES
* The cell, its scan neighbour, the header and each always-on buffer have
* their own VDDR source, so that the cell's standby current is read alone.
vvddr vddr 0 {vdd}
vvddr_next vddr_next 0 {vdd}
vvddr_header vddr_header 0 {vdd}
vvddr_buffer_b vddr_buffer_b 0 {vdd}
vvddr_buffer_restore vddr_buffer_restore 0 {vdd}
vvddr_buffer_sleep vddr_buffer_sleep 0 {vdd}

* HEADER AND DOMAIN LOAD
* The rest of the switched domain is the load that one ovr_hdr_4 is rated
* for, 1.8 pF and 98.6 Mohm.
xheader sleep vddv vddr_header 0 ovr_hdr_4
cdomain vddv 0 1.8p
rdomain vddv 0 98.6meg

* INPUTS
vsleep sleep_in 0 pwl(0 0
+ {sleep_on} 0 {sleep_on+ramp} {vdd} {sleep_off} {vdd} {sleep_off+ramp} 0
+ {run2+sleep_on} 0 {run2+sleep_on+ramp} {vdd} {run2+sleep_off} {vdd} {run2+sleep_off+ramp} 0)
vclk clk 0 pwl(0 0
+ 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0
+ 6n 0 {6n+ramp} {vdd} 7n {vdd} {7n+ramp} 0
+ {run2+1n} 0 {run2+1n+ramp} {vdd} {run2+2n} {vdd} {run2+2n+ramp} 0
+ {run2+6n} 0 {run2+6n+ramp} {vdd} {run2+7n} {vdd} {run2+7n+ramp} 0)
vd d 0 pwl(0 {vdd}
+ 4.5n {vdd} {4.5n+ramp} 0
+ {run2+4.5n} 0 {run2+4.5n+ramp} {vdd})
vb b_in 0 pwl(0 0
+ 3n 0 {3n+ramp} {vdd} 4n {vdd} {4n+ramp} 0
+ {run2+3n} 0 {run2+3n+ramp} {vdd} {run2+4n} {vdd} {run2+4n+ramp} 0)
vsi si 0 pwl(0 0
+ {run2+wake} 0 {run2+wake+ramp} {vdd})
va a 0 pwl(0 0
+ {wake+2n} 0 {wake+2n+ramp} {vdd} {wake+3n} {vdd} {wake+3n+ramp} 0
+ {wake+10n} 0 {wake+10n+ramp} {vdd} {wake+11n} {vdd} {wake+11n+ramp} 0
+ {run2+wake+2n} 0 {run2+wake+2n+ramp} {vdd} {run2+wake+3n} {vdd} {run2+wake+3n+ramp} 0
+ {run2+wake+10n} 0 {run2+wake+10n+ramp} {vdd} {run2+wake+11n} {vdd} {run2+wake+11n+ramp} 0)
vrestore restore_in 0 pwl(0 0
+ {wake+8n} 0 {wake+8n+ramp} {vdd} {wake+13n} {vdd} {wake+13n+ramp} 0
+ {run2+wake+8n} 0 {run2+wake+8n+ramp} {vdd} {run2+wake+13n} {vdd} {run2+wake+13n+ramp} 0)

* ALWAYS-ON BUFFERS
* VDD of each buffer is the switched rail, as in a row of the gated block.
xbuffer_b b_in b vddv vddr_buffer_b 0 ovr_aonbuf_1
xbuffer_restore restore_in restore vddv vddr_buffer_restore 0 ovr_aonbuf_1
xbuffer_sleep sleep_in sleep vddv vddr_buffer_sleep 0 ovr_aonbuf_1

* CELL AND SCAN NEIGHBOUR
* The neighbour's SI is the cell's SO and its VDD is the same switched rail.
xdut clk d si a b restore q so vddv vddr 0 ovr_srdff_1
xnext clk d so a 0 0 q_next so_next vddv vddr_next 0 ovr_srdff_1
cq q 0 8.6f   $ three sg13g2_inv_1 inputs

* With the default reltol the steps across the VDDV ramp at wake-up grow to
* 0.8 ns, and the retention latch flips within one of them. A run with a
* 20 ps step limit keeps the latch, as does this reltol. With the buffers in
* the sequence, trapezoidal integration stopped on a time step too small at
* the second wake-up at mos_sf and -40 C, and Gear integration does not.
.option reltol=1e-4 method=gear
.tran 10p {2*run2} 0 10n

* CAPTURE AND LOAD
* SO is read 1 ns after the B source falls, because at slow_1p08V_125C a 0
* saved over a 1 takes SO to 10 % of VDD only 1.2 ns after the buffered B
* rises. The D edge at 4.5 ns does not reach the slave while CLK is low.
.meas tran capture1_q_frac find par('v(q)/vdd') at=2.9n
.meas tran save1_so_frac find par('v(so)/vdd') at=5n
.meas tran load0_q_frac find par('abs(v(q))/vdd') at=9n
.meas tran capture0_q_frac find par('abs(v(q))/vdd') at={run2+2.9n}
.meas tran save0_so_frac find par('abs(v(so))/vdd') at={run2+5n}
.meas tran load1_q_frac find par('v(q)/vdd') at={run2+9n}

* SLEEP
.meas tran vddv_min_frac min par('v(vddv)/vdd') from={sleep_on+1n} to={sleep_off-1n}
.meas tran so1_min_frac min par('v(so)/vdd') from={sleep_on+1n} to={sleep_off-1n}
.meas tran vddv_min_frac min par('v(vddv)/vdd') from={run2+sleep_on+1n} to={run2+sleep_off-1n}
.meas tran so0_max_frac max par('abs(v(so))/vdd') from={run2+sleep_on+1n} to={run2+sleep_off-1n}

* STANDBY CURRENT OVER THE LAST MICROSECOND OF EACH SLEEP
.meas tran vddr_saved1 avg i(vvddr) from={sleep_off-1u} to={sleep_off-1n}
.meas tran header_off1 avg i(vvddr_header) from={sleep_off-1u} to={sleep_off-1n}
.meas tran vddr_saved0 avg i(vvddr) from={run2+sleep_off-1u} to={run2+sleep_off-1n}
.meas tran header_off0 avg i(vvddr_header) from={run2+sleep_off-1u} to={run2+sleep_off-1n}
.meas tran standby_saved1_pa param='-vddr_saved1*1e12'
.meas tran standby_saved0_pa param='-vddr_saved0*1e12'
.meas tran header_off_saved1_pa param='-header_off1*1e12'
.meas tran header_off_saved0_pa param='-header_off0*1e12'

* One header serves 16 bits.
.meas tran standby_saved1_shared_pa param='standby_saved1_pa+header_off_saved1_pa/16'
.meas tran standby_saved0_shared_pa param='standby_saved0_pa+header_off_saved0_pa/16'

* The B and RESTORE buffers hold a low input through sleep and the SLEEP
* buffer a high one.
.meas tran buffer_b1 avg i(vvddr_buffer_b) from={sleep_off-1u} to={sleep_off-1n}
.meas tran buffer_restore1 avg i(vvddr_buffer_restore) from={sleep_off-1u} to={sleep_off-1n}
.meas tran buffer_sleep1 avg i(vvddr_buffer_sleep) from={sleep_off-1u} to={sleep_off-1n}
.meas tran buffer_b0 avg i(vvddr_buffer_b) from={run2+sleep_off-1u} to={run2+sleep_off-1n}
.meas tran buffer_restore0 avg i(vvddr_buffer_restore) from={run2+sleep_off-1u} to={run2+sleep_off-1n}
.meas tran buffer_sleep0 avg i(vvddr_buffer_sleep) from={run2+sleep_off-1u} to={run2+sleep_off-1n}
.meas tran buffer_low_pa param='-(buffer_b1+buffer_restore1)/2*1e12'
.meas tran buffer_high_pa param='-buffer_sleep1*1e12'
.meas tran buffer_low_pa param='-(buffer_b0+buffer_restore0)/2*1e12'
.meas tran buffer_high_pa param='-buffer_sleep0*1e12'

* WAKE, SCAN WRITE OF THE OPPOSITE VALUE, RESTORE
.meas tran vddv_woken_frac find par('v(vddv)/vdd') at={wake}
.meas tran wake0_q_frac find par('abs(v(q))/vdd') at={wake+6n}
.meas tran q1_frac find par('v(q)/vdd') at={wake+16n}
.meas tran vddv_woken_frac find par('v(vddv)/vdd') at={run2+wake}
.meas tran wake1_q_frac find par('v(q)/vdd') at={run2+wake+6n}
.meas tran q0_frac find par('abs(v(q))/vdd') at={run2+wake+16n}

.end
