vcmshift: VCM under the integrators' switched load at input common modes of 0.6 and 1.2 V
* Both integrators, vcmgen, clockgen, trim decoder and reference selector, range B at code 16
* (the largest left-plate load), inputs at zero differential through 1 kohm each. The bitstream
* is a source that toggles every clock, so the DAC switches too.
* vcm_shift_mv: mean VCM over the last 1.5 us of 5 us with inputs at 1.2 V, minus the same at 0.6 V.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/ibads.spice

.param period = 390.625n
.param cmin = 0.6
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK, RESET, BITSTREAM
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50
Vrst RSTS 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrstb RSTBS 0 pwl(0 0 1u 0 1.001u {vdd})
Rrst RSTS RST 1k
Rrstb RSTBS RSTB 1k
Vbs BSS 0 pulse(0 {vdd} 16n 1n 1n {period - 1n} {2*period})
Rbs BSS BS 1k

* INPUTS AND REFERENCES
Vinp INPS 0 {cmin}
Vinn INNS 0 {cmin}
Rinp INPS INP 1k
Rinn INNS INN 1k
Vrefp REFPS 0 1.3
Vrefn REFNS 0 0.5
Rrefp REFPS REFP 500
Rrefn REFNS REFN 500

* RANGE B, TRIM CODE 16
Rrange VDD RANGE 1k
Rt4 VDD TRIM4 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

Xvcm VDD VSS VCM vcmgen
Xclk VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen
Xdec VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31 trimdec
Xref VDD VSS P1D BS DP DPB DN DNB refsel
Xint1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ X1P X1N int1
Xint2 VDD VSS X1P X1N REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ X2P X2N int2

* LOADS
* The top level's wire estimates on the phase lines, DAC lines and VCM; comparator input on
* int2's outputs.
Xwire VSS P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB VCM ibads_wires
Cx2p X2P 0 20f
Cx2n X2N 0 20f

.save v(VCM) v(X1P) v(X1N) v(X2P) v(X2N)
* KLU: a third faster on the extracted first integrator, VCM within 0.01 mV
.options method=gear maxord=2 klu

.control
set num_threads=1
tran 1n 5u
let x1cm = (v(X1P) + v(X1N)) / 2
meas tran vcm_low avg v(VCM) from=3.5u to=5u
meas tran x1cm_low avg x1cm from=3.5u to=5u
alterparam cmin = 1.2
reset
tran 1n 5u
let x1cm = (v(X1P) + v(X1N)) / 2
meas tran vcm_high avg v(VCM) from=3.5u to=5u
meas tran x1cm_high avg x1cm from=3.5u to=5u
* The first run's measures stay in its own plot, tran1.
let vcm_shift_mv = 1000 * (vcm_high - tran1.vcm_low)
let x1_cm_shift_mv = 1000 * (x1cm_high - tran1.x1cm_low)
let vcm_low_v = tran1.vcm_low
echo "vcm_low_v = $&vcm_low_v"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "x1_cm_shift_mv = $&x1_cm_shift_mv"
.endc
.end
