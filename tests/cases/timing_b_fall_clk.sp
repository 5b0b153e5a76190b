ovr_srdff_1 B falling ahead of CLK rising, a second simulation of the published separation

* A 0 is saved with B held high from the start, then CLK captures a 1 with
* its threshold sep ns after B's. SO must not move by half its swing.
.param edge=0.0833n
vvdd vdd 0 {vdd}
vd d 0 pwl(0 0 1n 0 {1n+edge} {vdd})
va a 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+edge} 0)
vb b 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0)
vclk clk 0 pwl(0 0 {3n+sep} 0 {3n+sep+edge} {vdd})
xt clk d 0 a b 0 qt sot vdd vdd 0 ovr_srdff_1
cqt qt 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 8n 0 10p

.meas tran captured find v(qt) at=7.9n
.meas tran final find v(sot) at=7.9n
.meas tran extreme max v(sot) from=1n to=7.9n

.end
