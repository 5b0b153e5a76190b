ovr_srdff_1 SI falling ahead of A falling, a second simulation of the published setup

* Instance r holds A high throughout and gives the SI to Q delay, and
* instance t lets A fall sep ns after SI's threshold. Both start from a scan
* write of 1. Edges take 0.0833 ns rail to rail (0.05 ns from 20 to 80 %).
.param edge=0.0833n
vvdd vdd 0 {vdd}
vsi si 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
var ar 0 {vdd}
vat at 0 pwl(0 {vdd} {2n+sep} {vdd} {2n+sep+edge} 0)
xr 0 0 si ar 0 0 qr sor vdd vdd 0 ovr_srdff_1
xt 0 0 si at 0 0 qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 8n 0 10p

.meas tran ref_ns trig v(si) val='vdd/2' fall=1 targ v(qr) val='vdd/2' fall=1
.meas tran test_ns trig v(si) val='vdd/2' fall=1 targ v(qt) val='vdd/2' fall=1
.meas tran final find v(qt) at=7.9n
.meas tran extreme max v(qt) from='2n+sep+edge+0.5n' to=7.9n

.end
