IBADS modulator: supply ramp, start-up and 256 clocks at a DC input
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/ibads.spice

.param period=390.625n
.param ramp=10u
.param rangeb=0

* SUPPLY
* Only VDD counts for power; the clock, input and reference drivers are separate sources.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* INPUTS AND REFERENCES
* The front end and the reference share the supply, so they rise with it.
bup supply_share 0 v = min(1, v(vdd) / {vdd})
bip inp_src 0 v = ({vcm} + {vin}/2) * v(supply_share)
bin inn_src 0 v = ({vcm} - {vin}/2) * v(supply_share)
rip inp_src inp 1k
rin inn_src inn 1k
brp refp_src 0 v = 1.3 * v(supply_share)
brn refn_src 0 v = 0.5 * v(supply_share)
rrp refp_src refp 500
rrn refn_src refn 500

* CLOCK
* The driver's high level follows VDD through the ramp.
vck ck_unit 0 pulse(0 1 0 1n 1n {period/2 - 1n} {period})
bck clk_src 0 v = v(ck_unit) * v(vdd)
rck clk_src clk 50

* RANGE AND TRIM, CODE 16
brg range_src 0 v = {rangeb} * v(vdd)
rrg range_src range 1k
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* DECISION WINDOW
* The comparator regenerates within about a nanosecond of P1's rise. Over steps longer than
* its regeneration time the implicit integration damps the regeneration, and the decision then
* follows integration error (up to 28 mV of x2 decided the wrong way at ff_hot with the 10 ns
* maximum step alone). Breakpoints every 0.1 ns, from 0.4 ns before P1 starts to rise to
* 1.1 ns after, hold every step there under 40 ps. p1lag is the time from the start of CLK's
* rise to P1 at 10 % of VDD; benches/modulator.py measures it in a short run of this deck.
.param p1lag=3.8n
vbp0 bp0 0 pulse(0 1 {p1lag - 0.4n} 0.1n 0.1n 0.1n {period})
vbp1 bp1 0 pulse(0 1 {p1lag} 0.1n 0.1n 0.1n {period})
vbp2 bp2 0 pulse(0 1 {p1lag + 0.4n} 0.1n 0.1n 0.1n {period})
vbp3 bp3 0 pulse(0 1 {p1lag + 0.8n} 0.1n 0.1n 0.1n {period})
rbp0 bp0 0 1k
rbp1 bp1 0 1k
rbp2 bp2 0 1k
rbp3 bp3 0 1k

* RUN PARAMETERS, RECORDED FOR THE FIGURES
bpvin par_vin 0 v = {vin}
bprange par_range 0 v = {rangeb}
bpramp par_ramp 0 v = {ramp}

xdut vdd 0 inp inn refp refn clk range trim4 trim3 trim2 trim1 trim0 bs ibads
cbs bs 0 20f

* START-UP AND HOLD TESTS, OFF BY DEFAULT
* preseton = 1 pulls every summing node to presetv * VDD through 1 kohm until the ramp ends,
* as an extreme state that the reset must clear. ileak draws a junction-like current from
* every summing node.
.param preseton=0 presetv=0 ileak=0
bps1 xdut.xint1.sump 0 i = {preseton} * (time < {ramp} ? (v(xdut.xint1.sump) - {presetv} * v(vdd)) / 1k : 0)
bpn1 xdut.xint1.sumn 0 i = {preseton} * (time < {ramp} ? (v(xdut.xint1.sumn) - {presetv} * v(vdd)) / 1k : 0)
bps2 xdut.xint2.sum2p 0 i = {preseton} * (time < {ramp} ? (v(xdut.xint2.sum2p) - {presetv} * v(vdd)) / 1k : 0)
bpn2 xdut.xint2.sum2n 0 i = {preseton} * (time < {ramp} ? (v(xdut.xint2.sum2n) - {presetv} * v(vdd)) / 1k : 0)
ils1 xdut.xint1.sump 0 {ileak}
iln1 xdut.xint1.sumn 0 {ileak}
ils2 xdut.xint2.sum2p 0 {ileak}
iln2 xdut.xint2.sum2n 0 {ileak}

.save v(par_vin) v(par_range) v(par_ramp) v(vdd) v(clk) v(xdut.p1) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd)
* Gear keeps the supply current free of the trapezoidal rule's ringing. reltol = 2e-3 takes a
* quarter off the run time; over the first 40 us at tt it kept the same bitstream, the power within
* 0.1 % and the integrator outputs within 3 mV of the default tolerance (both runs without the
* decision window, whose breakpoints set the step where the comparator decides).
* KLU takes another quarter off with the extracted first integrator. A looser chgtol (1e-13)
* would halve the run but lets the second integrator's 50 fF reference charge go unchecked:
* the loop then fell into 26-clock limit cycles at tt.
.options method=gear maxord=2 reltol=2e-3 klu
.control
set num_threads=1
tran 1n 130.5u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata modulator.dat v(par_vin) v(par_range) v(par_ramp) v(vdd) v(clk) v(xdut.p1) v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd)
.endc
.end
