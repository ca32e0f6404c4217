trimdec: every code in both ranges, static decode check
* decoder with its real load: the capacitor bank's select gates
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcmi vcmi 0 {vcm}
vcmb vcmb 0 {vdd/2}
vrange ranges 0 dc 0
vt4 t4s 0 dc 0
vt3 t3s 0 dc 0
vt2 t2s 0 dc 0
vt1 t1s 0 dc 0
vt0 t0s 0 dc 0
* control lines through 1 kohm
rrange ranges range 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
xdec vddd 0 range trim4 trim3 trim2 trim1 trim0 sx sxb s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 trimdec
xbank vdd 0 vcmi vcmi vcmb rpp rpn 0 vdd 0 vdd sx sxb s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 capbank1
* right plates: DC path for the operating point
rrpp rpp vcmb 1meg
rrpn rpn vcmb 1meg
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
set errors = 0
set supply = 0
set points = 0
foreach r 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let vr = $r*$vdv
    let v4 = floor($code/16)*$vdv
    let v3 = (floor($code/8) - 2*floor($code/16))*$vdv
    let v2 = (floor($code/4) - 2*floor($code/8))*$vdv
    let v1 = (floor($code/2) - 2*floor($code/4))*$vdv
    let v0 = ($code - 2*floor($code/2))*$vdv
    alter vrange dc = $&vr
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    destroy all
    op
    let hi = 0.9*$vdv
    let lo = 0.1*$vdv
    let bad = 0
    * SX follows RANGE
    if $r = 1
      let bad = bad + (v(sx) lt hi) + (v(sxb) gt lo)
    else
      let bad = bad + (v(sx) gt lo) + (v(sxb) lt hi)
    end
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let want = $r*($code ge $k)
      if want = 1
        let bad = bad + (v(s$k) lt hi) + (v(sb$k) gt lo)
      else
        let bad = bad + (v(s$k) gt lo) + (v(sb$k) lt hi)
      end
    end
    let e = $errors + bad
    set errors = "$&e"
    let isup = -i(vddd)*1e9
    let smax = isup
    if isup lt $supply
      let smax = $supply
    end
    set supply = "$&smax"
    let p = $points + 1
    set points = "$&p"
  end
end
* all 64 operating points must have run
if $points = 64
  echo "decode_errors = $errors"
  echo "decoder_supply_max_na = $supply"
end
.endc
.end
