ovr_srdff_1 RESTORE rising ahead of A rising, a second simulation of the published setup

* Both instances save a 1, take a 0 by scan with SI low and then restore.
* In instance r RESTORE rises 3 ns ahead of A, in instance t sep ns ahead.
.param edge=0.0833n
vvdd vdd 0 {vdd}
vsi si 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
va a 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0
+ 2.5n 0 {2.5n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0
+ 8n 0 {8n+edge} {vdd})
vb b 0 pwl(0 0 1n 0 {1n+edge} {vdd} 1.8n {vdd} {1.8n+edge} 0)
vrr rr 0 pwl(0 0 5n 0 {5n+edge} {vdd})
vrt rt 0 pwl(0 0 {8n-sep} 0 {8n-sep+edge} {vdd})
xr 0 0 si a b rr qr sor vdd vdd 0 ovr_srdff_1
xt 0 0 si a b rt qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 12n 0 10p

.meas tran ref_ns trig v(a) val='vdd/2' rise=2 targ v(qr) val='vdd/2' rise=1
.meas tran test_ns trig v(a) val='vdd/2' rise=2 targ v(qt) val='vdd/2' rise=1
.meas tran final find v(qt) at=11.9n
.meas tran extreme min v(qt) from=10n to=11.9n

.end
