clockgen: phase order, gaps and widths
* Crossings. A phase's switch is off once its true line (nfet gates) is below 10 % of VDD
* and its complement (pfet gates) above 90 %; it is on as soon as either is past the same
* thresholds the other way. Gaps (g1, g2) run from the last "off" to the first "on".
* Leads, lags, delays and widths are taken at 50 % of VDD on the true lines.

.param period = 390.625n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50

Xdut VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen

* load estimates per polarity
Cp1 P1 0 300f
Cp1b P1B 0 300f
Cp2a P2A 0 300f
Cp2ab P2AB 0 300f
Cp2 P2 0 100f
Cp2b P2B 0 100f
Cp1e P1E 0 50f
Cp1eb P1EB 0 50f
Cp1d P1D 0 50f
Cp1db P1DB 0 50f

* reference selector with a positive decision held, so DP follows P1D through its gates; the
* DAC switches on DP are off only once DP is, so g1 counts DP too (refsel is symmetric, DN alike)
Vq QS 0 {vdd}
Rq QS Q 1k
Xref VDD VSS P1D Q DP DPB DN DNB refsel
Cdp DP 0 50f
Cdpb DPB 0 50f
Cdn DN 0 50f
Cdnb DNB 0 50f

.save v(VDD) v(CLK) v(P1) v(P1B) v(P1E) v(P1EB) v(P1D) v(P1DB) v(P2A) v(P2AB) v(P2) v(P2B) v(DP) v(DPB)

.control
set num_threads=1
tran 20p 1300n
let vd = v(VDD)[length(v(VDD)) - 1]
let lo = 0.1 * vd
let hi = 0.9 * vd
let mid = 0.5 * vd
* third period: CLK rises at 10 ns + 2 T, falls half a period later
let t0 = 10n + 2 * 390.625n
let tf = t0 + 390.625n / 2 - 5n
let te = t0 + 390.625n
let bad = -1e9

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
meas tran p1d_off when v(P1D)=$&lo fall=1 from=$&tf to=$&te
meas tran p1db_off when v(P1DB)=$&hi rise=1 from=$&tf to=$&te
let dp_off = bad
let dpb_off = bad
meas tran dp_off when v(DP)=$&lo fall=1 from=$&tf to=$&te
meas tran dpb_off when v(DPB)=$&hi rise=1 from=$&tf to=$&te
meas tran p2a_on when v(P2A)=$&lo rise=1 from=$&tf to=$&te
meas tran p2ab_on when v(P2AB)=$&hi fall=1 from=$&tf to=$&te
meas tran p2_on when v(P2)=$&lo rise=1 from=$&tf to=$&te
meas tran p2b_on when v(P2B)=$&hi fall=1 from=$&tf to=$&te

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
meas tran p2_fall when v(P2)=$&mid fall=1 from=$&tf to=1300n
meas tran p2a_fall when v(P2A)=$&mid fall=1 from=$&tf to=1300n
meas tran p1_rise when v(P1)=$&mid rise=1 from=$&te to=1300n
meas tran p1d_rise when v(P1D)=$&mid rise=1 from=$&te to=1300n

* end of phase 2 (CLK rises at te)
let p2a_off = bad
let p2ab_off = bad
let p1_on = bad
let p1b_on = bad
let p1e_on = bad
let p1eb_on = bad
meas tran p2a_off when v(P2A)=$&lo fall=1 from=$&te to=1300n
meas tran p2ab_off when v(P2AB)=$&hi rise=1 from=$&te to=1300n
meas tran p1_on when v(P1)=$&lo rise=1 from=$&te to=1300n
meas tran p1b_on when v(P1B)=$&hi fall=1 from=$&te to=1300n
meas tran p1e_on when v(P1E)=$&lo rise=1 from=$&te to=1300n
meas tran p1eb_on when v(P1EB)=$&hi fall=1 from=$&te to=1300n

let ok1 = (p1_off gt 0) and (p1b_off gt 0) and (p1e_off gt 0) and (p1eb_off gt 0) and (p1d_off gt 0) and (p1db_off gt 0)
let ok1 = ok1 and (dp_off gt 0) and (dpb_off gt 0)
let ok1 = ok1 and (p2a_on gt 0) and (p2ab_on gt 0) and (p2_on gt 0) and (p2b_on gt 0)
let ok2 = (p2a_off gt 0) and (p2ab_off gt 0) and (p1_on gt 0) and (p1b_on gt 0) and (p1e_on gt 0) and (p1eb_on gt 0)
let ok3 = (p1e_fall gt 0) and (p1_fall gt 0) and (p2a_rise gt 0) and (p2_rise gt 0) and (p2_fall gt 0)
let ok3 = ok3 and (p2a_fall gt 0) and (p1_rise gt 0) and (p1d_rise gt 0)

* max(a, b) = (a + b + abs(a - b)) / 2; min likewise with a minus
if ok1
  let off1 = (p1_off + p1b_off + abs(p1_off - p1b_off)) / 2
  let off1 = (off1 + p1d_off + abs(off1 - p1d_off)) / 2
  let off1 = (off1 + p1db_off + abs(off1 - p1db_off)) / 2
  let off1 = (off1 + p1e_off + abs(off1 - p1e_off)) / 2
  let off1 = (off1 + p1eb_off + abs(off1 - p1eb_off)) / 2
  let off1 = (off1 + dp_off + abs(off1 - dp_off)) / 2
  let off1 = (off1 + dpb_off + abs(off1 - dpb_off)) / 2
  let on1 = (p2a_on + p2ab_on - abs(p2a_on - p2ab_on)) / 2
  let g1_ns = 1e9 * (on1 - off1)
  let on1 = (p2_on + p2b_on - abs(p2_on - p2b_on)) / 2
  let g1_p2_ns = 1e9 * (on1 - off1)
  echo "g1_ns = $&g1_ns"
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
.endc
.end
