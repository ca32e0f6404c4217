amp1 input offset: unity differential feedback, signed offset for mismatch samples
* The loop is closed by bench sources around the 10 kohm inputs, so the operating point itself
* holds the input that nulls the output. A sweep would need a range wide enough for every
* mismatch draw; the loop needs none. The figure is the source-side difference, so anything in
* series with an input shows in it.

Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}
Xvcm VDD 0 VCM vcmgen

* FEEDBACK
* SRCP - SRCN = -(OUTP - OUTN): the loop settles at vid = A vos / (1 + A)
Ep SRCP VCM OUTN OUTP 0.5
En SRCN VCM OUTP OUTN 0.5
Rp SRCP INP 10k
Rn SRCN INN 10k
Xa VDDA 0 INP INN OUTP OUTN OUTP OUTN amp1

* LOAD
* about 1 pF per side, kit MIM, as in the amp1 bench
XLP0 OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XLN0 OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.control
set num_threads=1
op
let vid = v(srcp) - v(srcn)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vd = v(vdd)

* the loop must hold the amplifier in its linear region
let linear = (abs(vod) lt 0.05) & (vocm gt 0.25 * vd) & (vocm lt 0.75 * vd)
if linear
  let offset_mv = 1000 * vid
  echo "offset_mv = $&offset_mv"
  let vocm_v = vocm
  echo "vocm_v = $&vocm_v"
else
  echo "amp1_vos: output out of its linear region, vod $&vod V, common mode $&vocm V"
end
.endc
.end
