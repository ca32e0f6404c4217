amp1 bench: DC gain, CM gain, current, systematic offset, P2 settling time constant
* Inputs at VCM from vcmgen through 10 kohm (switch and wiring); SENP/SENN tied to the outputs.

Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}
Xvcm VDD 0 VCM vcmgen

* VCM kick: a second vcmgen takes one clock's charge, 100 fC (300 fF over 0.33 V)
Vddk VDDK 0 {vdd}
Xvcmk VDDK 0 VCMK vcmgen
Ikick VCMK 0 pulse(0 20u 100n 1n 1n 4n 2u)

* open loop: inputs VCM + common-mode offset +- vid/2
Vid VID 0 0
Vic VIC 0 0
Bp SRCP 0 V = v(VCM) + v(VIC) + 0.5*v(VID)
Bn SRCN 0 V = v(VCM) + v(VIC) - 0.5*v(VID)
Rp SRCP INP 10k
Rn SRCN INN 10k
Xa VDDA 0 INP INN OUTP OUTN OUTP OUTN amp1
* load: about 1 pF per side, kit MIM (0.815 + 0.169 pF)
XLP0 OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XLQ0 OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XLN0 OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XLM0 OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
* P2 network (integrating), per side: Cf1 4.0 pF (5 x 0.8), right plates 1.54 pF (2 x 0.775), wiring 0.25 pF (beta 0.69)
* left plates at VCM through the P2A switch (500 ohm); output loaded by its own wiring.
.subckt p2net VDD VCM STEP TOP TON
Elp LPX VCM STEP 0 0.5
Eln LNX VCM STEP 0 -0.5
Rlp LPX LP 500
Rln LNX LN 500
Xt VDD 0 SP SN TOP TON TOP TON amp1
XF0 TON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XF1 TON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XF2 TON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XF3 TON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XF4 TON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XG0 TOP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XG1 TOP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XG2 TOP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XG3 TOP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XG4 TOP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XS0 SP LP sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XS1 SP LP sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XT0 SN LN sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XT1 SN LN sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
* wiring from int1's extraction (make wiring): summing node outside Cf1 and right plates
* 250 fF, output 102 fF (X1P 100.6, X1N 103.6 fF outside Cf1)
Cwp SP 0 0.25p
Cwn SN 0 0.25p
Cop TOP 0 102f
Con TON 0 102f
* DC path of the summing nodes (stands in for the common-mode refresh)
Rbp SP VCM 1G
Rbn SN VCM 1G
.ends
* small step (linear settling) and large step (slewing included) at 400 ns, 1 ns edges
Vddt VDDT 0 {vdd}
Vstep STEP 0 pwl(0 0 400n 0 401n 10m)
Xp2 VDDT VCM STEP TOP TON p2net
Vstepl STEPL 0 pwl(0 0 400n 0 401n 0.4)
Xp2l VDDT VCM STEPL TOPL TONL p2net

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vocm_v = (v(outp)+v(outn))/2
echo "vcm_v = $&vcm_v"
echo "vocm_v = $&vocm_v"
let cm_shift_mv = 1000*(vcm_v - vocm_v)
echo "cm_shift_mv = $&cm_shift_mv"
let vcmgen_current_ua = -1e6*i(vdd)
echo "vcmgen_current_ua = $&vcmgen_current_ua"

* coarse search for the zero crossing, so that an offset of mismatch stays inside the fine sweep
dc vid -30m 30m 1m
let vodc = v(outp)-v(outn)
let voscoarse = 1
meas dc voscoarse find v(vid) when vodc=0
let fine_lo = voscoarse - 3m
let fine_hi = voscoarse + 3m
set coarse_found = 0
if abs(voscoarse) < 29m
  set coarse_found = 1
end

* differential transfer: secant over +-0.2 V per side, small-signal, offset
dc vid $&fine_lo $&fine_hi 100u
let vod = v(outp)-v(outn)
let vlo = 0
let vhi = 0
let vos = 0
meas dc vlo find v(vid) when vod=-0.4
meas dc vhi find v(vid) when vod=0.4
meas dc vos find v(vid) when vod=0
if (vhi > vlo) & ($coarse_found = 1)
  let gsec = 0.8/(vhi-vlo)
  let dm_gain_db = db(gsec)
  echo "dm_gain_db = $&dm_gain_db"
  let offset_mv = floor(1e6*vos+0.5)/1000
  echo "offset_mv = $&offset_mv"
end
let gd = deriv(vod)
meas dc g0 find gd at=$&vos
let dm_gain_small_db = db(abs(g0))
echo "dm_gain_small_db = $&dm_gain_small_db"

* common mode: output CM against input CM, +-20 mV, differential input held at the offset
alter vid dc = $&vos
dc vic -20m 20m 10m
let vocm = (v(outp)+v(outn))/2
let acm = (vocm[4]-vocm[0])/0.04
let cm_gain_db = db(abs(acm))
echo "cm_gain_db = $&cm_gain_db"

* supply current of amp1 alone; P2 step responses
tran 0.2n 1u
meas tran iavg avg i(vdda) from=200n to=1u
let current_ua = -1e6*iavg
echo "current_ua = $&current_ua"
meas tran vk0 find v(vcmk) at=99n
meas tran vkmin min v(vcmk) from=100n to=1u
let vcm_kick_mv = 1000*(vk0-vkmin)
echo "vcm_kick_mv = $&vcm_kick_mv"

* levels taken from the value before the step, since an offset shifts the output
let vto = v(top)-v(ton)
meas tran vini find vto at=399n
meas tran vfin find vto at=990n
let v50 = vini + 0.5*(vfin-vini)
let v95 = vini + 0.95*(vfin-vini)
let t50 = 0
let t95 = 0
meas tran t50 when vto=v50 cross=last
meas tran t95 when vto=v95 cross=last
if (t95 > t50)
  let tau_ns = 1e9*(t95-t50)/ln(10)
  echo "tau_ns = $&tau_ns"
  let settle_tau = 175/tau_ns
  echo "settle_tau = $&settle_tau"
end
let vtol = v(topl)-v(tonl)
meas tran vinil find vtol at=399n
meas tran vfinl find vtol at=990n
meas tran v175l find vtol at=576n
let p2_error_large_pct = floor(1e5*abs(v175l-vfinl)/abs(vfinl-vinil)+0.5)/1000
echo "p2_error_large_pct = $&p2_error_large_pct"
.endc
.end
