range B to range A gain ratio at code 16 by charge transfer, both ranges in one run
.include $ROOT/spice/int1.spice
* Phases from clockgen (CLK through 50 ohm, 1 ns edges), D through refsel, reset through 1 kohm.
* Each clock n adds b1 s(n) Vs - a1 d(n) Vr + e to x1 = X1P - X1N, with s = +-1 the input sign,
* d = +-1 the decision, Vr = 0.8 V and e the clock's own charge injection. Clocks 4 to 7 take
* (s, d) = (+,+) (-,-) (+,-) (-,+), so that with dxn the change of x1 in clock n
*   4 b1 Vs = dx4 - dx5 + dx6 - dx7        4 a1 Vr = -dx4 + dx5 + dx6 - dx7
* and e cancels. The run is repeated in range B at code 16 (alterparam and reset keep any
* mismatch draw) with Vs halved, so x1 takes the same steps in both ranges; the gain ratio is
* (b1 / a1) in B over (b1 / a1) in A, switches, wiring and amp1 included.

.param period = 390.625n
.param rangeb = 0
.param vsd = {0.8 - 0.4 * rangeb}
.param vrefp = 1.3
.param vrefn = 0.5
.param tc = {10n + 0.75 * period}
.csparam period = {period}
.csparam vrd = {vrefp - vrefn}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xvcm VDD VSS VCM vcmgen

* CLOCK AND RESET
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50
Xclk VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen
Vrst RSTS 0 pwl(0 {vdd} {tc + period} {vdd} {tc + period + 5n} 0)
Vrstb RSTBS 0 pwl(0 0 {tc + period} 0 {tc + period + 5n} {vdd})
Rrst RSTS RST 1k
Rrstb RSTBS RSTB 1k

* INPUT AND DECISION SEQUENCES
* Both change in the middle of P2 with 5 ns edges; the value for clock n is set in clock n-1.
Vsgn SGN 0 pwl(0 1
+ {tc + 2 * period} 1 {tc + 2 * period + 5n} -1
+ {tc + 3 * period} -1 {tc + 3 * period + 5n} 1
+ {tc + 4 * period} 1 {tc + 4 * period + 5n} -1
+ {tc + 5 * period} -1 {tc + 5 * period + 5n} 1
+ {tc + 6 * period} 1 {tc + 6 * period + 5n} -1)
Vdec QS 0 pwl(0 {vdd}
+ {tc + 2 * period} {vdd} {tc + 2 * period + 5n} 0
+ {tc + 3 * period} 0 {tc + 3 * period + 5n} {vdd}
+ {tc + 4 * period} {vdd} {tc + 4 * period + 5n} 0
+ {tc + 6 * period} 0 {tc + 6 * period + 5n} {vdd})
Rdec QS Q 1k
Xref VDD VSS P1D Q DP DPB DN DNB refsel

Binp INPS 0 V = {vcm} + 0.5 * {vsd} * v(SGN)
Binn INNS 0 V = {vcm} - 0.5 * {vsd} * v(SGN)
Rinp INPS INP 1k
Rinn INNS INN 1k
Vrefp REFPS 0 {vrefp}
Vrefn REFNS 0 {vrefn}
Rrefp REFPS REFP 500
Rrefn REFNS REFN 500

* DEVICE UNDER TEST, RANGE BY PARAMETER, CODE 16
Vsx SX 0 {rangeb * vdd}
Vsxb SXB 0 {vdd - rangeb * vdd}
Vsel SEL 0 {rangeb * vdd}
Vselb SELB 0 {vdd - rangeb * vdd}
Xint1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ SX SXB SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL SEL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB SELB VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ X1P X1N int1

* LOADS
* int2's sampling capacitor, 0.2 pF per side; phase lines as the top level's wire estimates
XL2P X1P VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XL2N X1N VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwp1 P1 0 40f
Cwp1b P1B 0 40f
Cwp1e P1E 0 30f
Cwp1eb P1EB 0 30f
Cwp2a P2A 0 40f
Cwp2ab P2AB 0 40f
Cwp2 P2 0 30f
Cwp2b P2B 0 30f
Cwdp DP 0 20f
Cwdpb DPB 0 20f
Cwdn DN 0 20f
Cwdnb DNB 0 20f

.save v(X1P) v(X1N) v(P2)

* KLU: a third faster on the extracted netlist, every figure the same to five digits
.options klu
.control
set num_threads=1
let gains = vector(2)
let valid = 1
let r = 0
while r lt 2
  if r eq 1
    alterparam rangeb = 1
    reset
  end
  tran 1n 3140n
  let x1d = v(X1P) - v(X1N)
  let xs = vector(5)
  let k = 0
  while k lt 5
    let tk = 10n + (k + 4) * period
    let xk = -10
    meas tran xk find x1d at=$&tk
    if xk eq -10
      let valid = 0
    end
    let xs[k] = xk
    let k = k + 1
  end
  let dx4 = xs[1] - xs[0]
  let dx5 = xs[2] - xs[1]
  let dx6 = xs[3] - xs[2]
  let dx7 = xs[4] - xs[3]
  let input_step = (dx4 - dx5 + dx6 - dx7) / 4
  let reference_step = (-dx4 + dx5 + dx6 - dx7) / 4
  let vs = 0.8 - 0.4 * r
  if reference_step ne 0
    let gains[r] = (input_step / vs) / (reference_step / vrd)
  else
    let valid = 0
  end
  let r = r + 1
end
if valid
  let ratio16_error_pct = 100 * (gains[1] / gains[0] / 2 - 1)
  let b1_a1_error_pct = 100 * (gains[0] - 1)
  echo "ratio16_error_pct = $&ratio16_error_pct"
  echo "b1_a1_error_pct = $&b1_a1_error_pct"
else
  echo "ratio_transfer: a step was not measured"
end
.endc
.end
