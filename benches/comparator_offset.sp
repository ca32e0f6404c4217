comparator offset and hysteresis: slow differential ramps up and down through clockgen and srlatch
* CLK through 50 ohm with 1 ns edges; the comparator evaluates at each rise of P1 and srlatch
* holds the decision. The differential input holds at -span for two decisions, rises to +span
* over nramp periods, holds one decision, falls back over nramp periods and holds again, so
* one decision falls on every step of size 2 span / nramp. A threshold is the midpoint between
* the last decision before a flip and the first after it. Inputs at a common mode of 0.9 V
* through 1 kohm each.

.param period = 390.625n
.param cmi = 0.9
.param span = 36m
.param nramp = 18
.param tr0 = {10n + 1.5 * period}
.param tr1 = {tr0 + nramp * period}
.param tf0 = {tr1 + period}
.param tf1 = {tf0 + nramp * period}
.param tstop = {10n + (2 * nramp + 3) * period + 120n}
.csparam nramp = {nramp}
.csparam period = {period}
.csparam tstop = {tstop}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50
Vrst RSTBS 0 pwl(0 0 5n 0 6n {vdd})
Rrst RSTBS RSTB 1k

* INPUT RAMPS
Vid VID 0 pwl(0 {-span} {tr0} {-span} {tr1} {span} {tf0} {span} {tf1} {-span})
Binp INPS 0 V = {cmi} + 0.5 * v(VID)
Binn INNS 0 V = {cmi} - 0.5 * v(VID)
Rinp INPS INP 1k
Rinn INNS INN 1k

* STEP CONTROL
* Breakpoints every 0.2 ns from 2 to 12 ns after each CLK edge hold the time step small while
* the comparator decides, and a 2 ns maximum step serves the rest of the period. Thresholds
* agree within 1 mV with runs at a 20 ps step, which take twenty times as long.
Vbrk BRK 0 pwl(0 0
+ 2.0n 0m 2.2n 1m 2.4n 0m 2.6n 1m 2.8n 0m 3.0n 1m 3.2n 0m 3.4n 1m 3.6n 0m 3.8n 1m
+ 4.0n 0m 4.2n 1m 4.4n 0m 4.6n 1m 4.8n 0m 5.0n 1m 5.2n 0m 5.4n 1m 5.6n 0m 5.8n 1m
+ 6.0n 0m 6.2n 1m 6.4n 0m 6.6n 1m 6.8n 0m 7.0n 1m 7.2n 0m 7.4n 1m 7.6n 0m 7.8n 1m
+ 8.0n 0m 8.2n 1m 8.4n 0m 8.6n 1m 8.8n 0m 9.0n 1m 9.2n 0m 9.4n 1m 9.6n 0m 9.8n 1m
+ 10.0n 0m 10.2n 1m 10.4n 0m 10.6n 1m 10.8n 0m 11.0n 1m 11.2n 0m 11.4n 1m 11.6n 0m 11.8n 1m
+ 12.0n 0m
+ {period} 0) r=0 td=10n
Rbrk BRK 0 1k

Xclk VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen
Xcmp VDD VSS INP INN P1 OUTP OUTN comparator
Xlat VDD VSS OUTP OUTN RSTB Q QB srlatch

* LOADS
* phase lines as in the comparator bench; Q carries refsel's input and the BS pad
Cp1 P1 0 229f
Cp1b P1B 0 219f
Cp2a P2A 0 84f
Cp2ab P2AB 0 86f
Cp2 P2 0 180f
Cp2b P2B 0 189f
Cp1e P1E 0 106f
Cp1eb P1EB 0 112f
Cp1d P1D 0 50f
Cp1db P1DB 0 50f
Cq Q 0 35f

.save v(VDD) v(P1) v(Q) v(VID)

.control
set num_threads=1
tran 2n $&tstop
let vd = v(VDD)[length(v(VDD)) - 1]
let mid = 0.5 * vd
let n = nramp
let nclk = 2 * n + 4
let flips_up = 0
let flips_down = 0
let valid = 1
let rise_v = 0
let fall_v = 0
let decprev = 0
let vprev = 0
let k = 0

* DECISIONS
* Decisions 0 to n+2 belong to the rising ramp, n+2 to 2n+3 to the falling one.
while k lt nclk
  let tk = 10n + k * period - 20n
  let tp = -1
  let qv = -1
  let vk = -1
  meas tran tp when v(P1)=$&mid rise=1 from=$&tk
  let ts = tp + 100n
  meas tran qv find v(Q) at=$&ts
  meas tran vk find v(VID) at=$&tp
  if (tp lt 0) or (qv lt -0.5) or (vk eq -1)
    let valid = 0
  end
  let dec = qv gt mid
  if k eq 0
    if dec
      let valid = 0
    end
  end
  if (k gt 0) and (k le n + 2)
    if (dec ne decprev)
      let flips_up = flips_up + 1
      let rise_v = 0.5 * (vk + vprev)
      if dec eq 0
        let valid = 0
      end
    end
  end
  if k gt n + 2
    if (dec ne decprev)
      let flips_down = flips_down + 1
      let fall_v = 0.5 * (vk + vprev)
      if dec
        let valid = 0
      end
    end
  end
  let decprev = dec
  let vprev = vk
  let k = k + 1
end

* each ramp must flip the decision exactly once, in its own direction
if valid and (flips_up eq 1) and (flips_down eq 1)
  let offset_mv = 500 * (rise_v + fall_v)
  let hysteresis_mv = 1000 * (rise_v - fall_v)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "comparator_offset: no threshold, valid $&valid, flips up $&flips_up, down $&flips_down"
end
.endc
.end
