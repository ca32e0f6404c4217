loop1 bench: DM and CM phase margins in P1 and P2
* Phase margins of amp1 in int1's two networks, per side kit MIM capacitors.
* DM: Middlebrook voltage injection between summing node and amplifier input.
* CM: SENP/SENN driven together (DC through 1 GH from each output, AC through 1 F),
*     loop gain read at the output common mode; the summing nodes float as in the circuit.

Vdd VDD 0 {vdd}
Xvcm VDD 0 VCM vcmgen

* P2 (integrating): Cf to the output, right plates of Cs_B and Cr1 to their left plates, which
* the P2A short joins P to N; left-plate switches and wiring to ground. Output loaded by its own
* wiring only.
.subckt net2 VDD VCM OP ON SP SN
XFP0 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP1 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP2 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP3 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP4 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN0 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN1 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN2 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN3 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN4 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XSP0 SP LP sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XSP1 SP LP sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XSN0 SN LN sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
XSN1 SN LN sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1
* ten unit gates: the bank's 8/8 um short and the DAC's two unit gates
Xsh0 LP LN VDD 0 VDD 0 tg
Xsh1 LP LN VDD 0 VDD 0 tg
Xsh2 LP LN VDD 0 VDD 0 tg
Xsh3 LP LN VDD 0 VDD 0 tg
Xsh4 LP LN VDD 0 VDD 0 tg
Xsh5 LP LN VDD 0 VDD 0 tg
Xsh6 LP LN VDD 0 VDD 0 tg
Xsh7 LP LN VDD 0 VDD 0 tg
Xsh8 LP LN VDD 0 VDD 0 tg
Xsh9 LP LN VDD 0 VDD 0 tg
Clp LP 0 0.23p
Cln LN 0 0.23p
* DC level of the left plates, set by the inputs in P1
Rlp LP VCM 1G
Rln LN VCM 1G
* wiring from int1's extraction (make wiring): summing node outside Cf1 80 fF plus the right
* plates' 170 fF through the transfer gates; output 102 fF (X1P 100.6, X1N 103.6 fF)
Cwp SP 0 0.25p
Cwn SN 0 0.25p
Cop OP 0 102f
Con ON 0 102f
Rbp SP VCM 1G
Rbn SN VCM 1G
.ends

* P1 (holding): right plates off; Cf, Ccm and wiring on the summing node; next stage on the output.
.subckt net1 VCM OP ON SP SN
XFP0 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP1 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP2 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP3 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFP4 ON SP sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN0 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN1 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN2 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN3 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XFN4 OP SN sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 MF=1 m=1
XMP0 SP VCM sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XMN0 SN VCM sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
* summing-node and output wiring from int1's extraction: 80 and 102 fF
Cwp SP 0 80f
Cwn SN 0 80f
* next stage Cs2 0.2 pF (kit MIM) plus the output wiring
XLP OP 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XLN ON 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
Cop OP 0 102f
Con ON 0 102f
Rbp SP VCM 1G
Rbn SN VCM 1G
.ends

* DM breaks
Xd2 VDD 0 GP2 GN2 OP2 ON2 OP2 ON2 amp1
Vip2 GP2 SP2 dc 0 ac 0.5
Vin2 GN2 SN2 dc 0 ac 0.5 180
Xnd2 VDD VCM OP2 ON2 SP2 SN2 net2
Xd1 VDD 0 GP1 GN1 OP1 ON1 OP1 ON1 amp1
Vip1 GP1 SP1 dc 0 ac 0.5
Vin1 GN1 SN1 dc 0 ac 0.5 180
Xnd1 VCM OP1 ON1 SP1 SN1 net1

* CM breaks
Xc2 VDD 0 TP2 TN2 QP2 QN2 EP2 EN2 amp1
Lp2 EP2 QP2 1G
Ln2 EN2 QN2 1G
Cp2 EP2 INJ 1
Cn2 EN2 INJ 1
Xnc2 VDD VCM QP2 QN2 TP2 TN2 net2
Xc1 VDD 0 TP1 TN1 QP1 QN1 EP1 EN1 amp1
Lp1 EP1 QP1 1G
Ln1 EN1 QN1 1G
Cp1 EP1 INJ 1
Cn1 EN1 INJ 1
Xnc1 VCM QP1 QN1 TP1 TN1 net1
Vinj INJ 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 1k 2g
let tdm2 = -(v(sp2)-v(sn2))/(v(gp2)-v(gn2))
let tdm1 = -(v(sp1)-v(sn1))/(v(gp1)-v(gn1))
let tcm2 = -0.5*(v(qp2)+v(qn2))/(0.5*(v(ep2)+v(en2)))
let tcm1 = -0.5*(v(qp1)+v(qn1))/(0.5*(v(ep1)+v(en1)))
let pmin_dm = 1000
let pmin_cm = 1000
let nfound_dm = 0
let nfound_cm = 0
foreach t tdm2 tdm1 tcm2 tcm1
  let tm = mag($t)
  let tp = 180/pi*cph($t)
  let fc = -1
  meas ac fc when tm=1 fall=last
  let t0 = tp[0]
  let m0 = db(tm[0])
  echo "$t low-frequency gain dB and phase: $&m0 $&t0"
  if fc > 0
    meas ac pc find tp at=fc
    let pm = 180 + pc
    let fcm = fc/1e6
    echo "$t crossover MHz: $&fcm"
    if $t eq 'tdm2'
      echo "dm_pm_p2_deg = $&pm"
    end
    if $t eq 'tdm1'
      echo "dm_pm_p1_deg = $&pm"
    end
    if $t eq 'tcm2'
      echo "cm_pm_p2_deg = $&pm"
    end
    if $t eq 'tcm1'
      echo "cm_pm_p1_deg = $&pm"
    end
    if $t eq 'tdm2' | $t eq 'tdm1'
      let nfound_dm = nfound_dm + 1
      if pm < pmin_dm
        let pmin_dm = pm
      end
    else
      let nfound_cm = nfound_cm + 1
      if pm < pmin_cm
        let pmin_cm = pm
      end
    end
  end
end
if nfound_dm = 2
  echo "dm_pm_deg = $&pmin_dm"
end
if nfound_cm = 2
  echo "cm_pm_deg = $&pmin_cm"
end
.endc
.end
