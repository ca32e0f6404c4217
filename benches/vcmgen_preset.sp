vcmgen preset: VCM dragged to a rail through the reset switches until the ramp ends
* vcmgen with the reset path of both integrators: each summing node pulled to presetv * VDD
* through 1 kohm until the 10 us ramp ends (as the modulator's preset test does) and tied to VCM
* by its reset switch while the por holds RST; the right plates' reset switches load VCM as
* well. presetv = 1 drags VCM to VDD, the state in which NCAS starves.
* vcm_back_us: time after the ramp's end from which VCM stays within 20 mV of its value at
* 48-50 us; vcm_end_v: that value; vcm_ramp_end_v: VCM as the pull ends.

.param presetv=1
Vdd VDD 0 pwl(0 0 10u {vdd})
Xvcm VDD 0 VCM vcmgen
Xpor VDD 0 RST RSTB por

* summing nodes: amp input gates and wiring outside Cf (int1 about 0.27 pF extracted), estimates
bs1 S1 0 i = time < 10u ? (v(S1) - {presetv} * v(VDD)) / 1k : 0
bs2 S2 0 i = time < 10u ? (v(S2) - {presetv} * v(VDD)) / 1k : 0
bs3 S3 0 i = time < 10u ? (v(S3) - {presetv} * v(VDD)) / 1k : 0
bs4 S4 0 i = time < 10u ? (v(S4) - {presetv} * v(VDD)) / 1k : 0
Cs1 S1 0 0.3p
Cs2 S2 0 0.3p
Cs3 S3 0 0.1p
Cs4 S4 0 0.1p
Xr1 S1 VCM RST RSTB VDD 0 tgd
Xr2 S2 VCM RST RSTB VDD 0 tgd
Xr3 S3 VCM RST RSTB VDD 0 tgd
Xr4 S4 VCM RST RSTB VDD 0 tgd
* right plates: switch and wiring load, estimates
Cp1 P1 0 0.3p
Cp2 P2 0 0.3p
Cp3 P3 0 0.1p
Cp4 P4 0 0.1p
Xp1 P1 VCM RST RSTB VDD 0 tgd
Xp2 P2 VCM RST RSTB VDD 0 tgd
Xp3 P3 VCM RST RSTB VDD 0 tgd
Xp4 P4 VCM RST RSTB VDD 0 tgd
* VCM wiring and the refresh capacitors' switch side
Cvcm VCM 0 0.2p
.ic v(VCM)=0 v(S1)=0 v(S2)=0 v(S3)=0 v(S4)=0 v(P1)=0 v(P2)=0 v(P3)=0 v(P4)=0

.save v(VCM) v(VDD) v(RST)

.control
set num_threads=1
tran 10n 50u uic
meas tran vcm_end_v avg v(VCM) from=48u to=50u
* last time step outside the 20 mV band
let outside = abs(v(VCM) - vcm_end_v) gt 0.02
let t_last = vecmax(time * outside)
if (t_last gt 10u)
  let vcm_back_us = 1e6 * (t_last - 10u)
  echo "vcm_back_us = $&vcm_back_us"
end
meas tran vcm_ramp_end_v find v(VCM) at=10u
echo "vcm_end_v = $&vcm_end_v"
echo "vcm_ramp_end_v = $&vcm_ramp_end_v"
.endc
.end
