clockgen: phase order, gaps, widths and supply with the drawn load
* clockgen and refsel drive what they drive in the modulator: the extracted first integrator
* (spice/int1.spice), the second integrator, the comparator's clock input and the top-level
* wire-load estimates, all biased as in the loop (VCM from vcmgen, inputs and references through
* their source impedances, trim decoder at range A). The loop runs: comparator, latch and refsel
* close it, so DP or DN switches as the decisions fall.
* Crossings. A phase's switch is off once its true line (nfet gates) is below 10 % of VDD
* and its complement (pfet gates) above 90 %; it is on as soon as either is past the same
* thresholds the other way. Gaps (g1, g2) run from the last "off" to the first "on".
* Leads, lags, delays and widths are taken at 50 % of VDD on the true lines.
* power_uw: clockgen and refsel together, from their own supply over the measured period.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/ibads.spice

.param period = 390.625n
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Vss VSS 0 0

* CLOCK, 1 ns edges through 50 ohm; RESET released before the first transfer phase
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50
Vrst RSTS 0 pwl(0 {vdd} 150n {vdd} 151n 0)
Vrstb RSTBS 0 pwl(0 0 150n 0 151n {vdd})
Rrst RSTS RST 1k
Rrstb RSTBS RSTB 1k

* INPUTS AT ZERO DIFFERENTIAL, REFERENCES, RANGE A AT TRIM CODE 16
Vinp INPS 0 {vcm}
Vinn INNS 0 {vcm}
Rinp INPS INP 1k
Rinn INNS INN 1k
Vrefp REFPS 0 1.3
Vrefn REFNS 0 0.5
Rrefp REFPS REFP 500
Rrefn REFNS REFN 500
Rrange RANGE 0 1k
Rt4 VDD TRIM4 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

* DEVICES UNDER TEST, ON THEIR OWN SUPPLY
Xdut VDDC VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen
Xref VDDC VSS P1D BS DP DPB DN DNB refsel

* THEIR LOAD
Xvcm VDD VSS VCM vcmgen
Xdec VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31 trimdec
Xint1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ X1P X1N int1
Xint2 VDD VSS X1P X1N REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ X2P X2N int2
Xcmp VDD VSS X2P X2N P1 CMPP CMPN comparator
Xlat VDD VSS CMPP CMPN RSTB BS DB srlatch
Xwire VSS P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB VCM ibads_wires
* P1D goes to refsel alone
Cwp1d P1D 0 10f
Cwp1db P1DB 0 10f

* BREAKPOINTS
* Each source's corners fall 50 ps apart through a window after a CLK edge, so that no step
* there exceeds about 25 ps (ngspice cuts the step to a tenth at each breakpoint), and steps
* elsewhere are left to the truncation error under a 1 ns ceiling. A rising edge's window runs
* 28 ns: P2 falls, P1 rises and the latch holds the decision 7 ns after it, and P1D and the DAC lines
* settle 24 ns after it at ss_cold. A falling edge's runs 17 ns: P2 is on 14 ns after it at
* ss_cold. The first rising edge falls in the reset and has none.
.param bks = 50p
.param bkr = 28n
.param bkf = 17n
Vbk1 BK1 0 pulse(0 1 {10n + period/2} {bks} {bks} {bks} {4*bks} {bkf/(4*bks)})
Vbk2 BK2 0 pulse(0 1 {10n + period} {bks} {bks} {bks} {4*bks} {bkr/(4*bks)})
Vbk3 BK3 0 pulse(0 1 {10n + 3*period/2} {bks} {bks} {bks} {4*bks} {bkf/(4*bks)})
Vbk4 BK4 0 pulse(0 1 {10n + 2*period} {bks} {bks} {bks} {4*bks} {bkr/(4*bks)})
Rbk1 BK1 0 1k
Rbk2 BK2 0 1k
Rbk3 BK3 0 1k
Rbk4 BK4 0 1k

.save v(VDD) v(CLK) v(P1) v(P1B) v(P1E) v(P1EB) v(P1D) v(P1DB) v(P2A) v(P2AB) v(P2) v(P2B)
+ v(DP) v(DPB) v(DN) v(DNB) v(BS) v(X2P) v(X2N) i(Vddc)
.options method=gear maxord=2 klu

.control
set num_threads=1
tran 20p 860n 0 1n
let vd = v(VDD)[length(v(VDD)) - 1]
let lo = 0.1 * vd
let hi = 0.9 * vd
let mid = 0.5 * vd
* second period, the first after the reset: CLK rises at 10 ns + T, falls half a period later
let t0 = 10n + 390.625n
let tf = t0 + 390.625n / 2 - 5n
let te = t0 + 390.625n
let tw = te + 60n
let bad = -1

* end of phase 1 (CLK falls at tf + 5 ns)
let p1_off = bad
let p1b_off = bad
let p1e_off = bad
let p1eb_off = bad
let p1d_off = bad
let p1db_off = bad
let p2a_on = bad
let p2ab_on = bad
let p2_on = bad
let p2b_on = bad
meas tran p1_off when v(P1)=$&lo fall=1 from=$&tf to=$&te
meas tran p1b_off when v(P1B)=$&hi rise=1 from=$&tf to=$&te
meas tran p1e_off when v(P1E)=$&lo fall=1 from=$&tf to=$&te
meas tran p1eb_off when v(P1EB)=$&hi rise=1 from=$&tf to=$&te
let p1_start = bad
let p1b_start = bad
meas tran p1_start when v(P1)=$&hi fall=1 from=$&tf to=$&te
meas tran p1b_start when v(P1B)=$&lo rise=1 from=$&tf to=$&te
meas tran p1d_off when v(P1D)=$&lo fall=1 from=$&tf to=$&te
meas tran p1db_off when v(P1DB)=$&hi rise=1 from=$&tf to=$&te
meas tran p2a_on when v(P2A)=$&lo rise=1 from=$&tf to=$&te
meas tran p2ab_on when v(P2AB)=$&hi fall=1 from=$&tf to=$&te
meas tran p2_on when v(P2)=$&lo rise=1 from=$&tf to=$&te
meas tran p2b_on when v(P2B)=$&hi fall=1 from=$&tf to=$&te
* The DAC gates: DP or DN was on through P1D, as the latched decision had it.
let qd = -1
meas tran qd find v(BS) at=$&tf
let dac_off = bad
let dacb_off = bad
if qd gt mid
  meas tran dac_off when v(DP)=$&lo fall=1 from=$&tf to=$&te
  meas tran dacb_off when v(DPB)=$&hi rise=1 from=$&tf to=$&te
else
  meas tran dac_off when v(DN)=$&lo fall=1 from=$&tf to=$&te
  meas tran dacb_off when v(DNB)=$&hi rise=1 from=$&tf to=$&te
end

* 50 % edges
let p1e_fall = bad
let p1_fall = bad
let p2a_rise = bad
let p2_rise = bad
let p2_fall = bad
let p2a_fall = bad
let p1_rise = bad
let p1d_rise = bad
meas tran p1e_fall when v(P1E)=$&mid fall=1 from=$&tf to=$&te
meas tran p1_fall when v(P1)=$&mid fall=1 from=$&tf to=$&te
meas tran p2a_rise when v(P2A)=$&mid rise=1 from=$&tf to=$&te
meas tran p2_rise when v(P2)=$&mid rise=1 from=$&tf to=$&te
meas tran p2_fall when v(P2)=$&mid fall=1 from=$&tf to=$&tw
meas tran p2a_fall when v(P2A)=$&mid fall=1 from=$&tf to=$&tw
meas tran p1_rise when v(P1)=$&mid rise=1 from=$&te to=$&tw
meas tran p1d_rise when v(P1D)=$&mid rise=1 from=$&te to=$&tw

* end of phase 2 (CLK rises at te)
let p2a_off = bad
let p2ab_off = bad
let p1_on = bad
let p1b_on = bad
let p1e_on = bad
let p1eb_on = bad
meas tran p2a_off when v(P2A)=$&lo fall=1 from=$&te to=$&tw
meas tran p2ab_off when v(P2AB)=$&hi rise=1 from=$&te to=$&tw
meas tran p1_on when v(P1)=$&lo rise=1 from=$&te to=$&tw
meas tran p1b_on when v(P1B)=$&hi fall=1 from=$&te to=$&tw
meas tran p1e_on when v(P1E)=$&lo rise=1 from=$&te to=$&tw
meas tran p1eb_on when v(P1EB)=$&hi fall=1 from=$&te to=$&tw

* supply of clockgen and refsel over the measured period, CLK rise to CLK rise
let ivdd = -1
meas tran ivdd avg i(Vddc) from=$&t0 to=$&te

let ok1 = (p1_off gt 0) and (p1b_off gt 0) and (p1e_off gt 0) and (p1eb_off gt 0) and (p1d_off gt 0) and (p1db_off gt 0)
let ok1 = ok1 and (qd ge 0) and (dac_off gt 0) and (dacb_off gt 0)
let ok1 = ok1 and (p2a_on gt 0) and (p2ab_on gt 0) and (p2_on gt 0) and (p2b_on gt 0)
let ok2 = (p2a_off gt 0) and (p2ab_off gt 0) and (p1_on gt 0) and (p1b_on gt 0) and (p1e_on gt 0) and (p1eb_on gt 0)
let ok3 = (p1e_fall gt 0) and (p1_fall gt 0) and (p2a_rise gt 0) and (p2_rise gt 0) and (p2_fall gt 0)
let ok3 = ok3 and (p2a_fall gt 0) and (p1_rise gt 0) and (p1d_rise gt 0)

* max(a, b) = (a + b + abs(a - b)) / 2; min likewise with a minus (times in seconds, bad = -1 s,
* so the sums keep their precision)
if ok1
  let off1 = (p1_off + p1b_off + abs(p1_off - p1b_off)) / 2
  let off1 = (off1 + p1d_off + abs(off1 - p1d_off)) / 2
  let off1 = (off1 + p1db_off + abs(off1 - p1db_off)) / 2
  let off1 = (off1 + p1e_off + abs(off1 - p1e_off)) / 2
  let off1 = (off1 + p1eb_off + abs(off1 - p1eb_off)) / 2
  let offp = off1
  let off1 = (off1 + dac_off + abs(off1 - dac_off)) / 2
  let off1 = (off1 + dacb_off + abs(off1 - dacb_off)) / 2
  let on1 = (p2a_on + p2ab_on - abs(p2a_on - p2ab_on)) / 2
  let g1_ns = 1e9 * (on1 - off1)
  let g1_phases_ns = 1e9 * (on1 - offp)
  let on1 = (p2_on + p2b_on - abs(p2_on - p2b_on)) / 2
  let g1_p2_ns = 1e9 * (on1 - off1)
  echo "g1_ns = $&g1_ns"
  echo "g1_phases_ns = $&g1_phases_ns"
  echo "g1_p2_ns = $&g1_p2_ns"
end
if ok2
  let off2 = (p2a_off + p2ab_off + abs(p2a_off - p2ab_off)) / 2
  let on2 = (p1_on + p1b_on - abs(p1_on - p1b_on)) / 2
  let on2 = (on2 + p1e_on - abs(on2 - p1e_on)) / 2
  let on2 = (on2 + p1eb_on - abs(on2 - p1eb_on)) / 2
  let g2_ns = 1e9 * (on2 - off2)
  echo "g2_ns = $&g2_ns"
end
if ok3
  let p1e_lead_ns = 1e9 * (p1_fall - p1e_fall)
  let p2a_lead_ns = 1e9 * (p2_rise - p2a_rise)
  let p2a_lag_ns = 1e9 * (p2a_fall - p2_fall)
  let p1d_delay_ns = 1e9 * (p1d_rise - p1_rise)
  let p2_width_ns = 1e9 * (p2_fall - p2_rise)
  echo "p1e_lead_ns = $&p1e_lead_ns"
  echo "p2a_lead_ns = $&p2a_lead_ns"
  echo "p2a_lag_ns = $&p2a_lag_ns"
  echo "p1d_delay_ns = $&p1d_delay_ns"
  echo "p2_width_ns = $&p2_width_ns"
end
* the floating short (P1E, P1EB) fully open before either input gate starts to turn off
if ok1 and (p1_start gt 0) and (p1b_start gt 0)
  let sopen = (p1e_off + p1eb_off + abs(p1e_off - p1eb_off)) / 2
  let istart = (p1_start + p1b_start - abs(p1_start - p1b_start)) / 2
  let short_lead_ns = 1e9 * (istart - sopen)
  echo "short_lead_ns = $&short_lead_ns"
end
if ivdd lt 0
  let power_uw = -1e6 * ivdd * vd
  echo "power_uw = $&power_uw"
end

* DECISIONS
* The loop's two decisions after the reset (CLK rising at t0 and te): x2 at the CLK edge, which
* holds until P1 rises, against the latched bit 30 ns later. A bit that disagrees with x2's sign where |x2| exceeds 5 mV
* (the comparator's hysteresis and offset) is counted.
let x2d = v(X2P) - v(X2N)
let dec_bad = 0
let dec_ok = 1
let x2min = 1
let k = 1
while k lt 3
  let tk = 10n + k * 390.625n
  let tb = tk + 30n
  let x2k = -10
  let bk = -1
  meas tran x2k find x2d at=$&tk
  meas tran bk find v(BS) at=$&tb
  if (x2k eq -10) or (bk eq -1)
    let dec_ok = 0
  else
    if abs(x2k) lt x2min
      let x2min = abs(x2k)
    end
    if (abs(x2k) gt 5m) and ((x2k gt 0) ne (bk gt mid))
      let dec_bad = dec_bad + 1
    end
  end
  let k = k + 1
end
if dec_ok
  let decision_errors = dec_bad
  let decision_x2_min_mv = 1000 * x2min
  echo "decision_errors = $&decision_errors"
  echo "decision_x2_min_mv = $&decision_x2_min_mv"
end
.endc
.end
