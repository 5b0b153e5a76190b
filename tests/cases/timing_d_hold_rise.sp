ovr_srdff_1 D rising after CLK rises, a second simulation of the published hold

* Both instances capture the opposite value at 1 ns. The second rising edge
* of CLK, crossing 50 % at 6 ns with slew clkslew, captures a 0 and D then rises
* at slew dslew, 4 ns after that crossing in instance r and sep ns after it
* in instance t. B, SI and RESTORE are high and A low, as in the
* characteriser.
.param edge=0.0833n
.param clkramp={clkslew/0.6} dramp={dslew/0.6}
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0
+ {6n-clkramp/2} 0 {6n+clkramp/2} {vdd} 14n {vdd} {14n+edge} 0)
vdr dr 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0 {10n-dramp/2} 0 {10n+dramp/2} {vdd})
vdt dt 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0 {6n+sep-dramp/2} 0 {6n+sep+dramp/2} {vdd})
vhigh high 0 {vdd}
xr clk dr high 0 high high qr sor vdd vdd 0 ovr_srdff_1
xt clk dt high 0 high high qt sot vdd vdd 0 ovr_srdff_1
cqr qr 0 1f
cqt qt 0 1f
csor sor 0 1f
csot sot 0 1f

* the solver options of signoff's own decks, which the characteriser uses
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.tran 1p 14n 0 10p

.meas tran ref_ns trig v(clk) val='vdd/2' rise=2 targ v(qr) val='vdd/2' fall=1 td=4n
.meas tran test_ns trig v(clk) val='vdd/2' rise=2 targ v(qt) val='vdd/2' fall=1 td=4n
.meas tran final find v(qt) at=13.9n
.meas tran extreme max v(qt) from=10n to=13.9n

.end
