int1 ratio: input-to-reference gain ratio b1 / a1 = Cs_A / Cr1, range A, from four integration steps
.include $ROOT/spice/int1.spice
.include $ROOT/spice/ibads.spice
* Phases from clockgen (CLK through 50 ohm, 1 ns edges), D through refsel, reset through 1 kohm.
* Each clock n adds b1 s(n) Vs - a1 d(n) Vr + e to x1 = X1P - X1N, with s = +-1 the input sign,
* d = +-1 the decision (Q high for +1), Vs = Vr = 0.8 V differential and e the clock's own
* charge injection. With dxn the change of x1 in clock n, clocks 4 to 7 take
* (s, d) = (+,+) (-,-) (+,-) (-,+), so that
*   4 b1 Vs = dx4 - dx5 + dx6 - dx7        4 a1 Vr = -dx4 + dx5 + dx6 - dx7
*   4 e = dx4 + dx5 + dx6 + dx7, printed as an input offset in % of full scale (e / b1 Vs)
* where e cancels. x1 stays between 0 and 0.2 V, which keeps the amplifier's finite-gain leak
* the same in both sums to first order. Clocks 2 and 3 settle the refresh; 0 and 1 are reset.

.param period = 390.625n
.param vsd = 0.8
.param vrefp = 1.3
.param vrefn = 0.5
.param tc = {10n + 0.75 * period}
.csparam period = {period}
.csparam vsd = {vsd}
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

* DEVICE UNDER TEST, RANGE A
* range A: Cs_X and every trim unit deselected
Xint1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ VSS VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ X1P X1N int1

* LOADS
* int2's sampling path: its P1 gates (a tg's lvt pair) and Cs2, 0.2 pF a side, whose right plates
* the floating short joins, so X1 sees Cs2 in P1 only. The phase lines, DAC lines and VCM carry
* the top level's wire estimates.
XS2PN X1P P1 L2P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PP X1P P1B L2P VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2NN X1N P1 L2N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NP X1N P1B L2N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P L2P R2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC2N L2N R2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
R2 R2 VCM 1G
Xwire VSS P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB VCM ibads_wires

.save v(X1P) v(X1N) v(P2)

* KLU: a third faster on the extracted netlist, every figure the same to five digits
.options klu
.control
set num_threads=1
tran 1n 3140n

* x1 at the end of each P2, just before CLK rises
let x1d = v(X1P) - v(X1N)
let xs = vector(5)
let valid = 1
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
if valid and (reference_step ne 0)
  let input_step_mv = 1000 * input_step
  let reference_step_mv = 1000 * reference_step
  let ratio_error_pct = 100 * ((input_step / vsd) / (reference_step / vrd) - 1)
  echo "input_step_mv = $&input_step_mv"
  echo "reference_step_mv = $&reference_step_mv"
  echo "ratio_error_pct = $&ratio_error_pct"
  let offset_pct = 100 * (dx4 + dx5 + dx6 + dx7) / (4 * input_step)
  echo "offset_pct = $&offset_pct"
else
  echo "int1_ratio: a step was not measured"
end
.endc
.end
