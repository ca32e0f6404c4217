settle: capbank1 left-plate settling in P1 and P2A, range A and B, trim code 16
* {vcm} is the input common mode; the bank's VCM (vcmgen) and the amplifier inputs sit at mid-rail.
* The run starts in P2A of a running loop: the left plates of each pair shorted to each other at
* the input common mode (.ic on the floating pair), the right plates at the amplifier inputs.
* Each cell's error decays to a static floor (leakage and injection, read at the phase's end):
* tau is taken from the floor-corrected error at 1e-2 and 1e-4, and the floor is printed apart.
.param range=1 step=0.4
.param t1=155n
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
vdd vdd 0 {vdd}
* inputs: differential step at the rise of P1, 1 kohm source each
vinp inps 0 pwl(0 {vcm} {t1} {vcm} {t1+1n} {vcm+step/2})
vinn inns 0 pwl(0 {vcm} {t1} {vcm} {t1+1n} {vcm-step/2})
rinp inps inp 1k
rinn inns inn 1k
* bank common mode: vcmgen stand-in, and the amplifier inputs as an ideal virtual ground
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
cvcm vcm 0 5p
vamp amp 0 {vdd/2}
* left plates of Cs_A (and, through the closed select gates, Cs_X and the selected trim units)
* as the previous sampling phase left them
.ic v(xbank.lpp)={vcm} v(xbank.lpn)={vcm}
* phases, 1 ns edges through 50 ohm: P1E falls 180 ns after P1 rises (sampling instant),
* P1 3 ns later, P2A 2 ns after that, P2 3 ns after P2A
vp1 p1s 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+183n} {vdd} {t1+184n} 0)
vp1b p1bs 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t1+183n} 0 {t1+184n} {vdd})
vp1e p1es 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+180n} {vdd} {t1+181n} 0)
vp1eb p1ebs 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t1+180n} 0 {t1+181n} {vdd})
vp2a p2as 0 pwl(0 {vdd} {t1-3n} {vdd} {t1-2n} 0 {t1+186n} 0 {t1+187n} {vdd})
vp2ab p2abs 0 pwl(0 0 {t1-3n} 0 {t1-2n} {vdd} {t1+186n} {vdd} {t1+187n} 0)
vp2 p2s 0 pwl(0 {vdd} {t1-6n} {vdd} {t1-5n} 0 {t1+189n} 0 {t1+190n} {vdd})
vp2b p2bs 0 pwl(0 0 {t1-6n} 0 {t1-5n} {vdd} {t1+189n} {vdd} {t1+190n} 0)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2a p2as p2a 50
rp2ab p2abs p2ab 50
rp2 p2s p2 50
rp2b p2bs p2b 50
* range and trim code 16 through 1 kohm
vrange ranges 0 {range*vdd}
vt4 t4s 0 {vdd}
rrange ranges range 1k
rt4 t4s trim4 1k
xdec vdd 0 range trim4 0 0 0 0 sx sxb s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 trimdec
xbank vdd 0 inp inn vcm rpp rpn p1 p1b p2a p2ab sx sxb s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 capbank1
* right-plate switches of the level above: P1E short, P2 to the amplifier inputs
xp1e rpp rpn p1e p1eb vdd 0 tgd
xp2p rpp amp p2 p2b vdd 0 tgd
xp2n rpn amp p2 p2b vdd 0 tgd
* on-resistance of the switch units at mid-rail, 10 mV across
vtga tga 0 0.8
vtgb tga tgb 0.01
xtg tga tgb vdd 0 vdd 0 tg
vtda tda 0 0.8
vtdb tda tdb 0.01
xtgd tda tdb vdd 0 vdd 0 tgd
.save v(inp) v(inn) v(rpp) v(rpn) v(xbank.lpp) v(xbank.lpn) v(xbank.xp) v(xbank.xn)
+ v(xbank.up1) v(xbank.un1) v(xbank.up16) v(xbank.un16) v(xbank.up31) v(xbank.un31) i(vtgb) i(vtdb)
.control
set num_threads=1
* range A: Cs_A alone, full scale 0.8 V differential
alterparam range = 0
alterparam step = 0.8
reset
tran 0.1n 520n
let vd = 0.8
let tau = 0
let err = 0
let flr = 0
let ptau = 0
let pflr = 0
set found = 0
* cell a: charge error across it at the sampling instant; left-to-left error, its floor
* at the phase's end, and tau from the floor-corrected error
let e_a = 1 - ((v(xbank.lpp) - v(rpp)) - (v(xbank.lpn) - v(rpn)))/vd
let l_a = 1 - (v(xbank.lpp) - v(xbank.lpn))/vd
let r_a = (v(xbank.lpp) - v(xbank.lpn))/vd
let e_a_s = -1
meas tran e_a_s find e_a at=335n > /dev/null
let fl_a = 1e9
meas tran fl_a find l_a at=335n > /dev/null
let fr_a = 1e9
meas tran fr_a find r_a at=516n > /dev/null
let lc_a = l_a - fl_a
let rc_a = r_a - fr_a
let t1_a = -1
meas tran t1_a when lc_a=1e-2 fall=last from=155n to=335n > /dev/null
let t2_a = -1
meas tran t2_a when lc_a=1e-4 fall=last from=155n to=335n > /dev/null
let p1_a = -1
meas tran p1_a when rc_a=1e-2 fall=last from=341n to=516n > /dev/null
let p2_a = -1
meas tran p2_a when rc_a=1e-4 fall=last from=341n to=516n > /dev/null
let ok_a = (t1_a gt 0)*(t2_a gt 0)*(p1_a gt 0)*(p2_a gt 0)*(abs(fl_a) lt 1)*(abs(fr_a) lt 1)
if ok_a
  let x = (t2_a - t1_a)/ln(100)
  if x gt tau
    let tau = x
  end
  let x = abs(e_a_s)
  if x gt err
    let err = x
  end
  let x = abs(fl_a)
  if x gt flr
    let flr = x
  end
  let x = (p2_a - p1_a)/ln(100)
  if x gt ptau
    let ptau = x
  end
  let x = abs(fr_a)
  if x gt pflr
    let pflr = x
  end
end
let f = $found + ok_a
set found = "$&f"
let tau_ns = tau*1e9
let taus = 180n/tau
let err_ppm = err*1e6
let flr_ppm = flr*1e6
let ptau_ns = ptau*1e9
let ptaus = 175n/ptau
let pflr_ppm = pflr*1e6
if $found = 1
  echo "settle_tau_a_ns = $&tau_ns"
  echo "settle_taus_a = $&taus"
  echo "settle_error_a_ppm = $&err_ppm"
  echo "settle_floor_a_ppm = $&flr_ppm"
  echo "p2a_tau_a_ns = $&ptau_ns"
  echo "p2a_taus_a = $&ptaus"
  echo "p2a_floor_a_ppm = $&pflr_ppm"
end
* range B, code 16: Cs_B = 1 pF a side, full scale 0.4 V differential
alterparam range = 1
alterparam step = 0.4
reset
tran 0.1n 520n
let vd = 0.4
let tau = 0
let err = 0
let flr = 0
let ptau = 0
let pflr = 0
set found = 0
* cell a: charge error across it at the sampling instant; left-to-left error, its floor
* at the phase's end, and tau from the floor-corrected error
let e_a = 1 - ((v(xbank.lpp) - v(rpp)) - (v(xbank.lpn) - v(rpn)))/vd
let l_a = 1 - (v(xbank.lpp) - v(xbank.lpn))/vd
let r_a = (v(xbank.lpp) - v(xbank.lpn))/vd
let e_a_s = -1
meas tran e_a_s find e_a at=335n > /dev/null
let fl_a = 1e9
meas tran fl_a find l_a at=335n > /dev/null
let fr_a = 1e9
meas tran fr_a find r_a at=516n > /dev/null
let lc_a = l_a - fl_a
let rc_a = r_a - fr_a
let t1_a = -1
meas tran t1_a when lc_a=1e-2 fall=last from=155n to=335n > /dev/null
let t2_a = -1
meas tran t2_a when lc_a=1e-4 fall=last from=155n to=335n > /dev/null
let p1_a = -1
meas tran p1_a when rc_a=1e-2 fall=last from=341n to=516n > /dev/null
let p2_a = -1
meas tran p2_a when rc_a=1e-4 fall=last from=341n to=516n > /dev/null
let ok_a = (t1_a gt 0)*(t2_a gt 0)*(p1_a gt 0)*(p2_a gt 0)*(abs(fl_a) lt 1)*(abs(fr_a) lt 1)
if ok_a
  let x = (t2_a - t1_a)/ln(100)
  if x gt tau
    let tau = x
  end
  let x = abs(e_a_s)
  if x gt err
    let err = x
  end
  let x = abs(fl_a)
  if x gt flr
    let flr = x
  end
  let x = (p2_a - p1_a)/ln(100)
  if x gt ptau
    let ptau = x
  end
  let x = abs(fr_a)
  if x gt pflr
    let pflr = x
  end
end
let f = $found + ok_a
set found = "$&f"
* cell x: charge error across it at the sampling instant; left-to-left error, its floor
* at the phase's end, and tau from the floor-corrected error
let e_x = 1 - ((v(xbank.xp) - v(rpp)) - (v(xbank.xn) - v(rpn)))/vd
let l_x = 1 - (v(xbank.xp) - v(xbank.xn))/vd
let r_x = (v(xbank.xp) - v(xbank.xn))/vd
let e_x_s = -1
meas tran e_x_s find e_x at=335n > /dev/null
let fl_x = 1e9
meas tran fl_x find l_x at=335n > /dev/null
let fr_x = 1e9
meas tran fr_x find r_x at=516n > /dev/null
let lc_x = l_x - fl_x
let rc_x = r_x - fr_x
let t1_x = -1
meas tran t1_x when lc_x=1e-2 fall=last from=155n to=335n > /dev/null
let t2_x = -1
meas tran t2_x when lc_x=1e-4 fall=last from=155n to=335n > /dev/null
let p1_x = -1
meas tran p1_x when rc_x=1e-2 fall=last from=341n to=516n > /dev/null
let p2_x = -1
meas tran p2_x when rc_x=1e-4 fall=last from=341n to=516n > /dev/null
let ok_x = (t1_x gt 0)*(t2_x gt 0)*(p1_x gt 0)*(p2_x gt 0)*(abs(fl_x) lt 1)*(abs(fr_x) lt 1)
if ok_x
  let x = (t2_x - t1_x)/ln(100)
  if x gt tau
    let tau = x
  end
  let x = abs(e_x_s)
  if x gt err
    let err = x
  end
  let x = abs(fl_x)
  if x gt flr
    let flr = x
  end
  let x = (p2_x - p1_x)/ln(100)
  if x gt ptau
    let ptau = x
  end
  let x = abs(fr_x)
  if x gt pflr
    let pflr = x
  end
end
let f = $found + ok_x
set found = "$&f"
* cell u1: charge error across it at the sampling instant; left-to-left error, its floor
* at the phase's end, and tau from the floor-corrected error
let e_u1 = 1 - ((v(xbank.up1) - v(rpp)) - (v(xbank.un1) - v(rpn)))/vd
let l_u1 = 1 - (v(xbank.up1) - v(xbank.un1))/vd
let r_u1 = (v(xbank.up1) - v(xbank.un1))/vd
let e_u1_s = -1
meas tran e_u1_s find e_u1 at=335n > /dev/null
let fl_u1 = 1e9
meas tran fl_u1 find l_u1 at=335n > /dev/null
let fr_u1 = 1e9
meas tran fr_u1 find r_u1 at=516n > /dev/null
let lc_u1 = l_u1 - fl_u1
let rc_u1 = r_u1 - fr_u1
let t1_u1 = -1
meas tran t1_u1 when lc_u1=1e-2 fall=last from=155n to=335n > /dev/null
let t2_u1 = -1
meas tran t2_u1 when lc_u1=1e-4 fall=last from=155n to=335n > /dev/null
let p1_u1 = -1
meas tran p1_u1 when rc_u1=1e-2 fall=last from=341n to=516n > /dev/null
let p2_u1 = -1
meas tran p2_u1 when rc_u1=1e-4 fall=last from=341n to=516n > /dev/null
let ok_u1 = (t1_u1 gt 0)*(t2_u1 gt 0)*(p1_u1 gt 0)*(p2_u1 gt 0)*(abs(fl_u1) lt 1)*(abs(fr_u1) lt 1)
if ok_u1
  let x = (t2_u1 - t1_u1)/ln(100)
  if x gt tau
    let tau = x
  end
  let x = abs(e_u1_s)
  if x gt err
    let err = x
  end
  let x = abs(fl_u1)
  if x gt flr
    let flr = x
  end
  let x = (p2_u1 - p1_u1)/ln(100)
  if x gt ptau
    let ptau = x
  end
  let x = abs(fr_u1)
  if x gt pflr
    let pflr = x
  end
end
let f = $found + ok_u1
set found = "$&f"
* cell u16: charge error across it at the sampling instant; left-to-left error, its floor
* at the phase's end, and tau from the floor-corrected error
let e_u16 = 1 - ((v(xbank.up16) - v(rpp)) - (v(xbank.un16) - v(rpn)))/vd
let l_u16 = 1 - (v(xbank.up16) - v(xbank.un16))/vd
let r_u16 = (v(xbank.up16) - v(xbank.un16))/vd
let e_u16_s = -1
meas tran e_u16_s find e_u16 at=335n > /dev/null
let fl_u16 = 1e9
meas tran fl_u16 find l_u16 at=335n > /dev/null
let fr_u16 = 1e9
meas tran fr_u16 find r_u16 at=516n > /dev/null
let lc_u16 = l_u16 - fl_u16
let rc_u16 = r_u16 - fr_u16
let t1_u16 = -1
meas tran t1_u16 when lc_u16=1e-2 fall=last from=155n to=335n > /dev/null
let t2_u16 = -1
meas tran t2_u16 when lc_u16=1e-4 fall=last from=155n to=335n > /dev/null
let p1_u16 = -1
meas tran p1_u16 when rc_u16=1e-2 fall=last from=341n to=516n > /dev/null
let p2_u16 = -1
meas tran p2_u16 when rc_u16=1e-4 fall=last from=341n to=516n > /dev/null
let ok_u16 = (t1_u16 gt 0)*(t2_u16 gt 0)*(p1_u16 gt 0)*(p2_u16 gt 0)*(abs(fl_u16) lt 1)*(abs(fr_u16) lt 1)
if ok_u16
  let x = (t2_u16 - t1_u16)/ln(100)
  if x gt tau
    let tau = x
  end
  let x = abs(e_u16_s)
  if x gt err
    let err = x
  end
  let x = abs(fl_u16)
  if x gt flr
    let flr = x
  end
  let x = (p2_u16 - p1_u16)/ln(100)
  if x gt ptau
    let ptau = x
  end
  let x = abs(fr_u16)
  if x gt pflr
    let pflr = x
  end
end
let f = $found + ok_u16
set found = "$&f"
let tau_ns = tau*1e9
let taus = 180n/tau
let err_ppm = err*1e6
let flr_ppm = flr*1e6
let ptau_ns = ptau*1e9
let ptaus = 175n/ptau
let pflr_ppm = pflr*1e6
if $found = 4
  echo "settle_tau_b_ns = $&tau_ns"
  echo "settle_taus_b = $&taus"
  echo "settle_error_b_ppm = $&err_ppm"
  echo "settle_floor_b_ppm = $&flr_ppm"
  echo "p2a_tau_b_ns = $&ptau_ns"
  echo "p2a_taus_b = $&ptaus"
  echo "p2a_floor_b_ppm = $&pflr_ppm"
end
* switch units: at mid-rail, and the worst over 0.3-1.3 V (inputs, VCM, reference levels)
let rtg = 0.01/abs(i(vtgb)[0])
let rtgd = 0.01/abs(i(vtdb)[0])
echo "tg_ron_ohm = $&rtg"
echo "tgd_ron_ohm = $&rtgd"
dc vtga 0.3 1.3 0.01
let rtgw = vecmax(0.01/abs(i(vtgb)))
echo "tg_ron_worst_ohm = $&rtgw"
dc vtda 0.3 1.3 0.01
let rtgdw = vecmax(0.01/abs(i(vtdb)))
echo "tgd_ron_worst_ohm = $&rtgdw"
.endc
.end
