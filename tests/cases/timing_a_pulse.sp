ovr_srdff_1 restore of a saved 1 by an A pulse of the published width

* Both instances save a 1, take a 0 by scan with SI low and then restore it
* with RESTORE long settled and A at its slew aslew. In instance r the A
* pulse is 4 ns wide, in instance t sep ns, both from 50 % to 50 %.
.param edge=0.0833n
.param aramp={aslew/0.6}
vvdd vdd 0 {vdd}
vsi si 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
var ar 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0
+ 2.5n 0 {2.5n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0
+ {9n-aramp/2} 0 {9n+aramp/2} {vdd} {13n-aramp/2} {vdd} {13n+aramp/2} 0)
vat at 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0
+ 2.5n 0 {2.5n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0
+ {9n-aramp/2} 0 {9n+aramp/2} {vdd} {9n+sep-aramp/2} {vdd} {9n+sep+aramp/2} 0)
vb b 0 pwl(0 0 1n 0 {1n+edge} {vdd} 1.8n {vdd} {1.8n+edge} 0)
vrestore restore 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xr 0 0 si ar b restore qr sor vdd vdd 0 ovr_srdff_1
xt 0 0 si at b restore qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 16n 0 10p

.meas tran ref_ns trig v(ar) val='vdd/2' rise=2 targ v(qr) val='vdd/2' rise=1
.meas tran test_ns trig v(at) val='vdd/2' rise=2 targ v(qt) val='vdd/2' rise=1
.meas tran final find v(qt) at=15.9n
.meas tran extreme min v(qt) from=14n to=15.9n

.end
