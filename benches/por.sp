por: release after a 10 us and a 1 ms supply ramp, static current, with the reset gates as load
* Supply ramps from 0 V at t = 0 to {vdd} in {ramp}, first 10 us, then 1 ms.
* rst_release_us: RST falling through VDD/2, counted from the end of the 10 us ramp.
* rst_ramp_margin_v: least of RST - VDD/2 from VDD = 1 V (logic defined at every corner) to the
* end of the 10 us ramp. por_current_na: mean por supply current 40-60 us after the 10 us ramp.
* rst_slow_vdd_v: VDD when RST first falls below VDD/2 above VDD = 1 V on the 1 ms ramp.

.param ramp=10u
Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
Xdut VDD VSS RST RSTB por

* LOAD: the reset switches of int1 (6, spice/int1.spice) and int2 (6, spice/int2.spice), each a
* tgd (EN: nfet 2/0.15 and dummy pfet 2/0.35; ENB: pfet 4/0.35 and dummy nfet 1/0.15), and the
* latch's RSTB gates (srlatch). Their supply is a separate source with the same ramp, so that
* por_current_na counts por alone; their switched plates sit at a VCM-like level.
Vddl VDDL 0 pwl(0 0 {ramp} {vdd})
rcm1 VDDL CM 1Meg
rcm2 CM 0 1Meg
Xr1 CM CM RST RSTB VDDL 0 tgd
Xr2 CM CM RST RSTB VDDL 0 tgd
Xr3 CM CM RST RSTB VDDL 0 tgd
Xr4 CM CM RST RSTB VDDL 0 tgd
Xr5 CM CM RST RSTB VDDL 0 tgd
Xr6 CM CM RST RSTB VDDL 0 tgd
Xr7 CM CM RST RSTB VDDL 0 tgd
Xr8 CM CM RST RSTB VDDL 0 tgd
Xr9 CM CM RST RSTB VDDL 0 tgd
Xr10 CM CM RST RSTB VDDL 0 tgd
Xr11 CM CM RST RSTB VDDL 0 tgd
Xr12 CM CM RST RSTB VDDL 0 tgd
Xlat VDDL 0 VDDL VDDL RSTB Q QB srlatch
* wiring: int1 from its extraction (RST 136 fF, RSTB 129 fF), int2 and the top level estimated
Cw1 RST 0 136f
Cw1b RSTB 0 129f
Cw2 RST 0 60f
Cw2b RSTB 0 60f

.save v(VDD) v(RST) i(Vdd)

.control
set num_threads=1
* 10 us ramp
tran 5n 70u
let vd = v(VDD)[length(v(VDD)) - 1]
let mid = 0.5 * vd
let bad = -1e9
let t1 = 10u / vd
let margin = v(RST) - 0.5 * v(VDD)
let inside = (time ge t1) and (time le 10u)
let ramp_low = vecmin(margin + 10 * (1 - inside))
let t_release = bad
meas tran t_release when v(RST)=$&mid fall=1 from=5u
let i_static = bad
meas tran i_static avg i(Vdd) from=50u to=70u
if (t_release gt 0)
  let rst_release_us = 1e6 * (t_release - 10u)
  echo "rst_release_us = $&rst_release_us"
end
let rst_ramp_margin_v = ramp_low
echo "rst_ramp_margin_v = $&rst_ramp_margin_v"
if (i_static gt bad)
  let por_current_na = -1e9 * i_static
  echo "por_current_na = $&por_current_na"
end

* 1 ms ramp
alterparam ramp=1m
reset
tran 50n 1.05m
let low = (v(RST) lt 0.5 * v(VDD)) and (v(VDD) gt 1.0)
let t_slow = vecmin(time + 1 * (1 - low))
if (t_slow lt 1.05m)
  let rst_slow_vdd_v = vecmax(v(VDD) * (time le t_slow))
  echo "rst_slow_vdd_v = $&rst_slow_vdd_v"
end
.endc
.end
