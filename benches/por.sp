por: release after a 10 us supply ramp, static current
* Supply ramps from 0 V at t = 0 to {vdd} at 10 us. rst_release_us: RST falling through
* VDD/2, counted from the ramp's end. por_current_na: mean supply current 40-60 us, long
* after the timing capacitor has charged.

Vdd VDD 0 pwl(0 0 10u {vdd})
Vss VSS 0 0
Xdut VDD VSS RST RSTB por

* reset-switch gates, load estimates
Crst RST 0 100f
Crstb RSTB 0 100f

.save v(VDD) v(RST) v(RSTB) i(Vdd)

.control
set num_threads=1
tran 5n 60u
let vd = v(VDD)[length(v(VDD)) - 1]
let mid = 0.5 * vd
let bad = -1e9
* rst_ramp_margin_v: least of RST - VDD/2 from VDD = 1 V (logic defined at every corner)
* to the ramp's end; positive when RST holds high through the ramp
let t1 = 10u / vd
let margin = v(RST) - 0.5 * v(VDD)
let inside = (time ge t1) and (time le 10u)
let ramp_low = vecmin(margin + 10 * (1 - inside))
let t_release = bad
meas tran t_release when v(RST)=$&mid fall=1 from=5u
let i_static = bad
meas tran i_static avg i(Vdd) from=40u to=60u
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
.endc
.end
