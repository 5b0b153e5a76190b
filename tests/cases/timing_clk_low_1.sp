ovr_srdff_1 capture of a 1 by a CLK low pulse of the published width

* Both instances capture the opposite value as CLK rises at 1 ns, and D
* moves to 1 at 3 ns while CLK is high. CLK then falls through 50 % at
* 6 ns with slew clkslew and rises again sep ns later in instance t and 4 ns
* later in instance r. A pulse shorter than its ramp is the triangle that its
* two edges leave, so each edge keeps its 50 % time and its slope. SI, A, B
* and RESTORE are low, as in the characteriser.
.param edge=0.0833n
.param clkramp={clkslew/0.6}
.param trough={vdd*max(0, 0.5-sep/(2*clkramp))}
vvdd vdd 0 {vdd}
vclkr clkr 0 pwl(0 0 1n 0 {1n+edge} {vdd}
+ {6n-clkramp/2} {vdd} {6n+clkramp/2} 0 {10n-clkramp/2} 0 {10n+clkramp/2} {vdd})
vclkt clkt 0 pwl(0 0 1n 0 {1n+edge} {vdd}
+ {6n-clkramp/2} {vdd} {6n+min(clkramp, sep)/2} {trough}
+ {6n+max(sep-clkramp/2, sep/2+0.1p)} {trough} {6n+sep+clkramp/2} {vdd})
vd d 0 pwl(0 0 3n 0 {3n+edge} {vdd})
vlow low 0 0
xr clkr d low low low low qr sor vdd vdd 0 ovr_srdff_1
xt clkt d low low low low qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 16n 0 10p

.meas tran ref_ns trig v(clkr) val='vdd/2' rise=2 targ v(qr) val='vdd/2' rise=1 td=4n
.meas tran test_ns trig v(clkt) val='vdd/2' rise=2 targ v(qt) val='vdd/2' rise=1 td=4n
.meas tran final find v(qt) at=15.9n
.meas tran extreme min v(qt) from=13n to=15.9n

.end
