vcmgen start-up: supply ramp with no other path onto VCM
* vcmgen alone after a 10 us supply ramp, loaded by the VCM wiring and the refresh capacitors'
* switch side (about 0.2 pF). vcm_v: VCM 20 us after the ramp; current_na: supply current then.

Vdd VDD 0 pwl(0 0 10u {vdd})
Xvcm VDD 0 VCM vcmgen
Cload VCM 0 0.2p

.control
set num_threads=1
tran 10n 30u
meas tran vcm_v find v(VCM) at=30u
meas tran isup find i(Vdd) at=30u
let current_na = -1e9 * isup
echo "vcm_v = $&vcm_v"
echo "current_na = $&current_na"
.endc
.end
