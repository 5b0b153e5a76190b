ovr_srdff_1 save of a 1 by a B high pulse of the published width

* Both instances write the opposite value by scan at 0.5 ns and save it with
* a fast B pulse at 2 ns, then write 1 by scan at 4 ns. B then rises
* through 50 % at 8 ns with slew bslew and falls again sep ns later in
* instance t and 4 ns later in instance r. A pulse shorter than its ramp is
* the triangle that its two edges leave, so each edge keeps its 50 % time and
* its slope. CLK, D and RESTORE are low, as in the characteriser.
.param edge=0.0833n
.param bramp={bslew/0.6}
.param peak={vdd*min(1, 0.5+sep/(2*bramp))}
vvdd vdd 0 {vdd}
vsi si 0 pwl(0 0 3.5n 0 {3.5n+edge} {vdd})
va a 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} 1.5n {vdd} {1.5n+edge} 0
+ 4n 0 {4n+edge} {vdd} 5n {vdd} {5n+edge} 0)
vbr br 0 pwl(0 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0
+ {8n-bramp/2} 0 {8n+bramp/2} {vdd} {12n-bramp/2} {vdd} {12n+bramp/2} 0)
vbt bt 0 pwl(0 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0
+ {8n-bramp/2} 0 {8n+min(bramp, sep)/2} {peak}
+ {8n+max(sep-bramp/2, sep/2+0.1p)} {peak} {8n+sep+bramp/2} 0)
vlow low 0 0
xr low low si a br low qr sor vdd vdd 0 ovr_srdff_1
xt low low si a bt low qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 18n 0 10p

.meas tran ref_ns trig v(br) val='vdd/2' rise=2 targ v(sor) val='vdd/2' rise=1 td=6n
.meas tran test_ns trig v(bt) val='vdd/2' rise=2 targ v(sot) val='vdd/2' rise=1 td=6n
.meas tran final find v(sot) at=17.9n
.meas tran extreme min v(sot) from=15n to=17.9n

.end
