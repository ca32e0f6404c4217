comparator: comparator, srlatch and refsel clocked by clockgen
* Clock from clockgen (CLK through 50 ohm, 1 ns edges), so the comparator sees P1's real
* edges and refsel gets P1D. Inputs at a common mode of 0.9 V through 1 kohm, stepped in
* the middle of P2 (5 ns edges): -100, +1, -1, +100, -1, +1, -100, +100 mV.
* decision_ns: P1 rising through VDD/2 to Q crossing VDD/2, for the two 1 mV decisions
* that must flip Q (+1 mV after -100 mV, -1 mV after +1 mV); the worse.
* sign_errors: per period, at P1 rise + 100 ns (P1D high), Q, DP and DN against the sign.

.param period = 390.625n
.param cmi = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLKS 0 pulse(0 {vdd} 10n 1n 1n {period/2 - 1n} {period})
Rclk CLKS CLK 50
Vrst RSTBS 0 pwl(0 0 5n 0 6n {vdd})
Rrst RSTBS RSTB 1k
Vinp INPS 0 pwl(0.000n {cmi + -0.05} 300.000n {cmi + -0.05} 305.000n {cmi + 0.0005} 690.625n {cmi + 0.0005} 695.625n {cmi + -0.0005} 1081.250n {cmi + -0.0005} 1086.250n {cmi + 0.05} 1471.875n {cmi + 0.05} 1476.875n {cmi + -0.0005} 1862.500n {cmi + -0.0005} 1867.500n {cmi + 0.0005} 2253.125n {cmi + 0.0005} 2258.125n {cmi + -0.05} 2643.750n {cmi + -0.05} 2648.750n {cmi + 0.05})
Vinn INNS 0 pwl(0.000n {cmi - -0.05} 300.000n {cmi - -0.05} 305.000n {cmi - 0.0005} 690.625n {cmi - 0.0005} 695.625n {cmi - -0.0005} 1081.250n {cmi - -0.0005} 1086.250n {cmi - 0.05} 1471.875n {cmi - 0.05} 1476.875n {cmi - -0.0005} 1862.500n {cmi - -0.0005} 1867.500n {cmi - 0.0005} 2253.125n {cmi - 0.0005} 2258.125n {cmi - -0.05} 2643.750n {cmi - -0.05} 2648.750n {cmi - 0.05})
Rinp INPS INP 1k
Rinn INNS INN 1k

Xclk VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen
Xcmp VDD VSS INP INN P1 OUTP OUTN comparator
Xlat VDD VSS OUTP OUTN RSTB Q QB srlatch
Xref VDD VSS P1D Q DP DPB DN DNB refsel

* LOADS
* Phase lines: the drawn int1's gates and extracted wiring (make wiring), int2's gates and the
* top level's wire estimates, as capacitors; the clockgen bench simulates them whole, which
* takes over 15 minutes on this 3.2 us run. BS pad and wiring on Q, reference switches on
* refsel's outputs.
Cp1 P1 0 229f
Cp1b P1B 0 219f
Cp2a P2A 0 84f
Cp2ab P2AB 0 86f
Cp2 P2 0 180f
Cp2b P2B 0 189f
Cp1e P1E 0 106f
Cp1eb P1EB 0 112f
Cp1d P1D 0 50f
Cp1db P1DB 0 50f
Cq Q 0 30f
Cdp DP 0 50f
Cdpb DPB 0 50f
Cdn DN 0 50f
Cdnb DNB 0 50f

* BREAKPOINTS
* Corners 50 ps apart through the first 15 ns after each CLK rise, where P1 rises (5.5 ns at
* ss_cold) and the comparator decides, so that no step there exceeds about 25 ps (ngspice cuts
* the step to a tenth at each breakpoint); elsewhere the truncation error sets the step under a
* 1 ns ceiling. decision_ns is read inside these windows; the sign is read as a level.
.param bks = 50p
.param bkw = 15n
.subckt bkwin t0=0
Vbk BK 0 pulse(0 1 {t0} {bks} {bks} {bks} {4*bks} {bkw/(4*bks)})
Rbk BK 0 1k
.ends
Xbk0 bkwin t0={10n}
Xbk1 bkwin t0={10n + period}
Xbk2 bkwin t0={10n + 2*period}
Xbk3 bkwin t0={10n + 3*period}
Xbk4 bkwin t0={10n + 4*period}
Xbk5 bkwin t0={10n + 5*period}
Xbk6 bkwin t0={10n + 6*period}
Xbk7 bkwin t0={10n + 7*period}

.save v(VDD) v(P1) v(P1D) v(Q) v(QB) v(DP) v(DN) v(OUTP) v(OUTN) v(INP) v(INN)

.control
set num_threads=1
tran 20p 3200n 0 1n
let vd = v(VDD)[length(v(VDD)) - 1]
let mid = 0.5 * vd
compose expect values 0 1 0 1 0 1 0 1
let errors = 0
let worst = 0
let valid = 1
let k = 0
while k lt 8
  let tk = 10n + k * 390.625n
  let tp = -1
  meas tran tp when v(P1)=$&mid rise=1 from=$&tk
  let ts = tp + 100n
  let qv = -1
  let dpv = -1
  let dnv = -1
  meas tran qv find v(Q) at=$&ts
  meas tran dpv find v(DP) at=$&ts
  meas tran dnv find v(DN) at=$&ts
  * -1 is left only by a failed measure; a level settles a few uV either side of a rail
  if (tp eq -1) or (qv eq -1) or (dpv eq -1) or (dnv eq -1)
    let valid = 0
  end
  let e = expect[k]
  let qb = qv gt mid
  let db = dpv gt mid
  let nb = dnv gt mid
  if (qb ne e) or (db ne e) or (nb eq e)
    let errors = errors + 1
  end
  if (k eq 1) or (k eq 2)
    let te = tp + 190n
    let tq = -1
    meas tran tq when v(Q)=$&mid cross=1 from=$&tp to=$&te
    if tq lt 0
      let valid = 0
    else
      let dt = tq - tp
      if dt gt worst
        let worst = dt
      end
    end
  end
  let k = k + 1
end
if valid
  let decision_ns = 1e9 * worst
  let sign_errors = errors
  echo "decision_ns = $&decision_ns"
  echo "sign_errors = $&sign_errors"
end
.endc
.end
