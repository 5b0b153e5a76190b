ovr_srdff_1 B rising after A falls, a second simulation of the published separation

* A 0.5 ns A pulse writes a 1 over a 0, and B then saves it. In instance r
* B rises 3 ns after A falls, in instance t sep ns after.
.param edge=0.0833n
vvdd vdd 0 {vdd}
vsi si 0 pwl(0 0 1n 0 {1n+edge} {vdd})
va a 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+edge} 0
+ 2n 0 {2n+edge} {vdd} {2.5n} {vdd} {2.5n+edge} 0)
vbr br 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+edge} 0 {5.5n} 0 {5.5n+edge} {vdd})
vbt bt 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+edge} 0 {2.5n+sep} 0 {2.5n+sep+edge} {vdd})
xr 0 0 si a br 0 qr sor vdd vdd 0 ovr_srdff_1
xt 0 0 si a bt 0 qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 10n 0 10p

.meas tran ref_ns trig v(br) val='vdd/2' rise=1 targ v(sor) val='vdd/2' rise=1
.meas tran test_ns trig v(bt) val='vdd/2' rise=1 targ v(sot) val='vdd/2' rise=1
.meas tran final find v(sot) at=9.9n
.meas tran extreme min v(sot) from='2.5n+sep+1.5n' to=9.9n

.end
