# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Amplifiers and vcmgen

- **Cascode gates 0.3-0.5 V off, no output swing.** A source-follower level shift moves a gate
  by about Vth (0.45-0.6 V), while the cascodes need 0.1-0.2 V above the input device's Vdsat.
  Fix: a diode-over-triode stack referenced to the degeneration node (XN, XP) sets NCAS and PCAS.
- **Bias chain with a current source at each end put PCAS at 1.2 V.** Two current sources in
  series leave the middle node undefined. Fix: a low-impedance diode stack.
- **Cross-gated chain loads found a zero-current operating point.** Fix: the loads are gated from
  SENP/SENN.
- **First amp1 cut had gm = 35 uS at ss_cold (2.8 tau in P2).** Too little current for the
  settling budget. Fix: wider input and degeneration devices; amp1 then ran at 12.9 uA at tt.
- **Large steps slewed at ss_cold (1.9 % error at 175 ns for a 0.4 V left-plate step).** The
  degeneration that gives -13 dB of common-mode gain also caps the output current, so the stage
  is class A. Fix: amp1 scaled by 1.3 (16.8 uA at tt); the large-step error is now 0.3 %.
- **Gain at ff_hot was 40-42 dB.** The P cascode left saturation at +0.2 V of swing. Fix: VCM is
  set 35-105 mV above the output common mode by a weaker N degeneration in vcmgen, and the
  cascodes are 1 um long.
- **Skewing vcmgen through its input width moved VCM by 3 mV only.** The degeneration devices set
  the trip point. Fix: skew the degeneration devices instead.
- **Scaled replica devices had no model bin.** Widths under 0.42 um have no lvt model. Fix: scale
  by length.
- **No -3 dB point for tau.** Capacitive feed-through flattens the closed-loop response near
  -10 dB. Fix: tau from the step response, (t95 - t50) / ln 10.
- **A 601-point DC sweep took 45 s under the sign-off command.** With `ngbehavior=hsa` every sweep
  point starts with gmin stepping. Fix: 61 points.
- **amp1's gain over its swing is 45.0 dB at ff, 1.62 V, 125 C (`make crossings`).** Both
  cascodes leave saturation at the ends of the +-0.2 V swing per side: the degeneration takes
  0.33 V (P) and 0.41 V (N) of the 1.62 V supply and the input devices 0.16 V, so each cascode
  keeps 0.08 V against a Vdsat of 0.09-0.13 V, and its gds rises from 2 uS to 41-59 uS. Three
  changes were run on the schematic amp1 bench at tt, ss_cold, ff_hot and both crossings: the
  cascode bias diodes twice as wide (45.1 dB), the cascodes 1.5 times as wide (45.6 dB), and the
  cascodes 1.5 times with the degeneration 1.2 times as wide (46.6 dB, 20.0 uA at tt against
  16.8, common-mode gain -11.3 dB or better, 8.7 tau at ss_cold). The last meets the 46 dB
  margin and costs about 6 uW. With the degeneration 1.47 times as wide as well it reads
  47.2 dB at 23.9 uA. The locked 40 dB row holds, and the small-signal gain there is 52.7 dB.
  After the redraw of int1 (amp1 extracted, output wiring 96 fF) `make crossings` reads
  44.9 dB there. Fix: the third change, drawn. Rerun on the schematic with the present
  benches, the unchanged amp1 reads 45.0 dB as before, the cascodes alone 46.4 dB and the
  cascodes with the degeneration 47.4 dB, more than the 45.6 and 46.6 dB recorded, for a reason
  not found; both changes are kept for the margin. The cascode and
  degeneration fingers are made taller rather than the rows longer, so amp1 keeps its 35.6 um
  width and int1 its wiring (amp1 35.6 x 54.7 um, int1 176.9 x 243.3 um). The extracted amp1
  reads 47.3 dB at ff, 1.62 V, 125 C (amp1 bench alone at the four crossings), 19.9 uA at
  tt, common-mode gain -11.2 dB or better and 8.2 tau at ss_cold. VCM sits 55-95 mV above
  the output common mode at the three corners and 71-83 mV at the crossings, so vcmgen is
  unchanged. `make crossings` on the revision with the drawn amp1, the decision windows and
  P1's strong pull-up passes all 18 rows: 47.28 dB at ff, 1.62 V, 125 C.

## Switches, capacitor bank and trim decoder

- **Standard-threshold switches are nearly off at mid-rail at ss_cold.** At 1.62 V and -40 C the
  two thresholds with body effect exceed the supply: about 240 kohm for the unit gate at 0.8 V.
  Fix: lvt devices in `tg`, `tgd` and the bank's switches (pfet_01v8_lvt at its minimum length of
  0.35 um).
- **Cs_A unit of 4.84 um simulated 49.80 fF, not 50.0 fF.** The hand formula ignored the kit's
  width offset. Fix: 4.86 um, which makes Cs_A exactly 19 trim units.
- **The trim decoder bench reported 0 errors falsely.** ngspice's control language read `<` and
  `>` as redirection and wrote a file. Fix: `lt`, `gt`, `ge`, and a run with a wrong comparison
  that must report errors.
- **Measures of deselected cells found no crossing in range A.** Fix: only selected cells are
  measured.
- **An lvt nfet cannot hold a deselected trim unit at VCM at ss_cold.** With VCM at 0.95 V it
  measured 18.4 Mohm (49 ns with 2.64 fF), because the gate drive is 0.67 V and the raised
  source lifts the threshold. Fix: one minimum lvt pfet per unit, gate on Sk, worst 343 kohm
  (0.9 ns) over VCM 0.75-0.95 V.
- **First compact decoder gave 556 decode errors.** Internal stack nodes of different gates
  shared names and were shorted. Fix: one node numbering per schematic.
- **The settle bench found no figure at ff_hot with 1.2 V inputs, and flattered ss_cold.** It
  began in P2A with the left plates at 0.216 V, where leakage alone left them, so the first P1
  lifted the floating right plates to 1.918 V at ff_hot; the P2 pfet then leaked 0.2-0.6 uA and a
  static floor of 2e-4 kept every cell from the 1e-4 crossing. At ss_cold the same start read
  39.0 tau at 0.8 V. Fix: the left plates start at the input common mode (`.ic` on the shorted
  pair, as the running loop leaves them), tau comes from the floor-corrected error's 1e-2 and
  1e-4 crossings, and the floor is printed apart: 25.5 tau at ss_cold and 0.8 V, and ff_hot at
  1.2 V reads 75.9 tau over a 1.9 ppm floor (`make settle-sweep`, schematic).

## Comparator, latch, clock generator, reference selector, power-on reset

- **Clock generator stuck with both phases low.** The feedback path was a NOR and two inverters,
  so it gave NOR, not OR. Fix: three inverters after the feedback NOR.
- **P2, P1E and P1D inverted.** Their cores are active low and a two-inverter buffer kept that.
  Fix: true line after one inverter, complement after the second.
- **Gaps and leads of 0.1-1.2 ns with a 1.8-3x spread over corners.** Minimum-length delay
  chains. Fix: long-channel chains (L = 0.9-3 um), tuned per chain.
- **The comparator decided -1 mV as positive at tt.** Its outputs were loaded unequally by latch
  gates of 0.84 and 1.26 um. Fix: equal gates on SB and RB.
- **Gap g1 of 0.13 ns at tt with the drawn load.** The clockgen bench loaded P1E with 50 fF, P2
  with 100 fF and DP..DNB with 50 fF; the extracted first integrator, int2, the comparator and the
  top-level wires present 198, 293 and 149-160 fF (tt, charge per edge). refsel's NAND drove
  DPB itself, and each complement line (P1EB, P2B, DPB) was driven from its loaded true line, so
  it waited for that line's whole edge: the DAC gates were off 0.13 ns before P2A came on, and
  the floating short opened 0.24 ns before the first input gate (`clockgen`, tt, extracted int1).
  Fix: every output pair driven from one small stage apart, each line's off edge by its strong
  device and its on edge by its weak one, sized for the measured load; refsel's NAND kept small
  and buffered: g1 1.44 ns, short lead 1.56 ns at tt for 0.6 uW more.
- **A clockgen gap read 5 ns while its own parts read 1.5 ns.** The max and min of the crossing
  times put a missing measure at -1e9 s; at that magnitude a double keeps only about 1e-7 s, so
  (a + b + |a - b|) / 2 lost the nanoseconds. Fix: a missing measure is -1 s.
- **The clockgen bench gave no figures once the loop ran.** Only one of DP and DN turns off in a
  period, and the sign-off rejects a run with any failed measure. Fix: the latched decision
  chooses which pair is measured.

- **Power-on reset released 7.5-24.7 us after the ramp, and ss_cold aborted at L = 20 um.** The
  saturated pfet_01v8 charging current spread 3x over corners, and at L = 20 um the ss model
  check reports a negative Pclm. Fix: an lvt stack of 10 um devices and a detector that trips near
  VDD - |Vtp|. The `por` bench now gives 2.04 us (ff_hot) to 5.44 us (ss_cold); ss_cold
  stays in `signoff/pending`.
- **The power-on reset timed its release from a supply level.** The lvt stack starts to charge the
  timing capacitor at 1.46 / 1.37 / 1.27 V (ss_cold / tt / ff_hot), so the release spread 3.4 us
  (2.04-5.44 us, missing 5 us at ss_cold), no resize brought the ss_cold / ff_hot ratio under 2.5,
  and on a 40 us ramp at tt RST fell 6.6 us before the ramp ended. Fix: the release is timed from
  the end of the ramp: a 0.8 pF MIM from VDD into a diode-connected nfet, whose current after the
  ramp decays as C n Ut / t whatever the process, mirrored 17:1 against a long lvt pull-up whose
  current rises from ss_cold to ff_hot as Ut does, so part of the spread cancels. `por` bench,
  schematic: 2.41 / 2.86 / 4.32 us (ff_hot / tt / ss_cold), 2.39-3.98 us at the four crossings; on
  a 40 us ramp 1.0-3.4 us after its end. A level detector (lvt pfet diode, long-nfet resistor,
  nfet diode, mirrored 3.5:1 against a pull-up that RSTB switches off) holds the timer until VDD
  reaches 1.04 / 1.30 / 1.47 V on a 1 ms ramp.
  - The first level detector compared a three-diode stack with a long-pfet current: it tripped
    below 0.5 V at ff_hot and not at all at ss_cold. Comparing where the stack current is
    limited by its long-nfet resistor brought the spread to about 0.45 V.
  - Fed into the timer's diode alone, the detector could not hold RST at ss_cold below 1.1 V:
    the feeding nfet has Vgs = VDD - 0.47 V there. Fix: a second nfet holds XT low directly,
    and two inverters square the detector's output, which moves over a few hundred mV of VDD.

## Loop and modulator

- **Integrator outputs beyond 0.4 V inside the input range.** With a1 = b1 = a2 = 1/6 and
  b2 = 1/2, the loop equations give s2 = 1.27 V at 0.9 of full scale (0.60 V at 0.8), which
  amp2 cannot deliver. Fix: a1 = b1 = 1/8, a2 = 1/20, b2 = 1/5 (same NTF), so Cf1 = 8 Cs_A =
  4.0 pF, Cs2 = 0.2 pF, Cr2 = 0.05 pF, Cf2 = 1.0 pF. Both outputs then stay within 0.38 V
  up to 0.9 of full scale.
- **A whole-modulator run took over 30 minutes on one thread.** The static trim decoder (422
  devices) was 40 % of the equations, each kit FET carrying three body nodes. Fix: the decoder
  was rebuilt from a pre-decode and one AOI21 per line (278 devices), and each trim unit's hold
  gate became a single pfet (capbank1 from 264 to 202 devices).
- **A looser truncation-error tolerance was not accurate enough.** With `trtol=20` a run took 13
  instead of about 20 minutes, but at tt and +0.4 V the power figure moved from 51.0 to 55.5 uW
  and the mean by one step of the 256-clock window. Fix: the default tolerance is kept.
- **The figure script refused a waveform file whose time repeated.** At 7 printed digits,
  steps under 10 ps near 100 us print the same time. Fix: 12 digits, and a repeated time keeps
  the later row (time running backwards still fails).
- **Range B at ss_cold with a 1.2 V input common mode reads -26.6 % of full scale.** The
  integrators' output common modes start near 1.1 V after the reset and fall to 0.59 V within
  30 us, while the refresh should hold them near VCM (0.76 V). The cause is not found yet; the
  case stands in `signoff/pending`. The same range at 0.6 V, and at ff_hot at 0.6 and 1.2 V, is
  within 0.8 % of full scale.
- **The figure script gave no figure at 0.9 of full scale.** A steady run of 19 equal values is
  normal there, and the start-up test treated it as a bitstream that never started. Fix: an
  undecided start-up leaves only `toggle_us` out.
- **Every modulator run of a three-corner development batch timed out.** Twenty runs shared eight
  cores, so each got 40 % of one and passed the bench's 40-minute limit. Fix: the limit is
  90 minutes, and development batches run no more runs than there are cores.
- **The modulator deck's comparator decided by integration error.** 23 to 38 of 258 decisions
  went against the sign of x2, by up to 28 mV at ff_hot, mostly repeating the previous one. At
  the decision the step was about 0.1 ns, longer than the latch's regeneration time, and an
  implicit step that long damps a growing mode: the outputs sat at VDD / 2 for nanoseconds and
  fell the way the integration error pushed them. The wrong decisions doubled x2's swing and
  raised the power by about 9 %. Fix: breakpoints every 0.1 ns from 0.4 ns before P1 starts to
  rise to 1.1 ns after, placed from P1's lag that the bench measures in a short run of the same
  deck, and a figure that counts decisions against x2's sign (row `decision_errors`). Over
  40 us at ff_hot the same window with 50 ps breakpoints ending 0.2 ns earlier still left 6 of
  71 wrong, since the regeneration ran past it on 40 ps steps; 0.1 ns and 0.2 ns breakpoints
  over the whole regeneration left none and cost no more run time than the fixed 10 ns
  maximum step alone.
- **The bench's P1 lag run refused ff_hot.** It read P1's rise at four clocks as 3.24 to
  3.37 ns after CLK and held the spread to 50 ps; with a 0.1 ns step a P1 edge of about
  0.1 ns is read to some tens of picoseconds. Fix: the median of the last three clocks, and a
  spread of up to 0.2 ns, which the window's 0.4 ns lead and 1.1 ns tail take up.
- **CI passed its 200 core-minutes (200.5 and 213.9 in two clean-clone runs).** The six
  modulator runs took 137 of them, and the clockgen and comparator benches, each on a fixed
  20 ps step through the whole run, 19 and 6.7. Fix: the clockgen bench places 50 ps
  breakpoints through each CLK edge's switching window (28 ns after a rise, 17 ns after a
  fall) and the comparator bench through the first 15 ns after each CLK rise, with a 1 ns step
  ceiling elsewhere: 88-98 s a corner instead of 356-391 s, and 19-22 s instead of 116-123 s,
  with every figure within 4 ps, 0.06 mV and 0.22 % of power at tt, ss_cold and ff_hot. The
  modulator runs' decision window costs no time of its own (see above).

## Layout

- **Fingers with one gate contact did not line up in a shared-diffusion row.** The kit's
  generator centres a device on its bounding box, so a finger contacted only at the top sits
  0.18 um below its origin and one contacted only at the bottom 0.18 um above it. Their shared
  source/drain strips overlapped partly (280 Magic DRC errors in the first amp1 cut). Fix:
  every finger is contacted at both ends, and each gate bus runs outside the contacts with a
  drop to the fingers that it takes.
- **Gate buses laid at the pfet contact height missed the nfet contacts.** The generator puts
  an nfet's gate contact 0.045 um closer to its diffusion than a pfet's (hw + 0.275 against
  hw + 0.32 um), which left a 0.06 um metal1 gap under MBNT. Fix: the script keeps one
  contact height for each device type.
- **int1's ratio was 2.1 % off at ss_cold in the first cut.** The bottom plates ran on nine
  metal2 tracks 0.3 um apart under every row of the array, so the left plates coupled to
  each other and to X1P by 220 to 270 fF a pair (CRLP 0.78 pF in all, against 0.5 pF of Cr1),
  and the DAC path no longer settled like the input path. Fix: each column has its own
  metal2 tracks 1.2 um apart, only as long as its units need, down to buses under the ring.
  The error is now within 0.04 % at the three corners.
- **amp1 moved by 5 nm inside int1.** Read back from its .mag, amp1's generated devices were
  placed 5 nm off their first positions, which gave licon.9 errors in int1 only. Fix: int1
  reads amp1 from its GDS with `gds readonly`, and writes no .mag.
- **Short nfets could not share strips at their own pitch.** At 0.44 um their 0.33 um gate heads
  broke poly.2 and li.3 (882 errors). Fix: multi-finger nfets of L = 0.15 um are separate
  fingers 1 um apart.
- **amp1's n-well broke LU.3 once its cascodes and degeneration were made taller.** The well
  grew to 30.1 um between the contacts of its tap ring, so the P input fingers at the axis,
  17.4 um from the ring's sides, were 15.06 um from the nearest tap contact (3 Magic errors).
  Fix: the ring's top and bottom rows moved 0.15 um in each, 29.8 um apart. The tighter gap
  between rows T and T0 then put SENN's two via stacks 0.48 um apart, too close for two pads
  (met2.2); one metal2 patch now covers both.

## Mismatch benches

- **The amp1 bench gave no figures under mismatch samples.** Both trial samples failed: an
  offset of 1.4 mV drives its P2 step networks, whose summing nodes have only 1 Gohm to VCM,
  into a rail before the step, so the settling measures found nothing. Its offset figure is
  also printed as a magnitude, which has no useful mean. Fix: `amp1_vos`, amp1 in unity
  differential feedback at its operating point, which prints the signed offset.
- **Comparator thresholds moved by 1-2 mV with the time step.** With a 5 ns maximum step the
  ramp bench found no threshold for the nominal comparator, with 20 ns it gave it -2 mV of
  hysteresis, and a uniform 0.5 ns step took 34 s a run. Fix: breakpoints every 0.2 ns for 10 ns around
  each decision and a 2 ns step elsewhere, within 1 mV of a 20 ps run.
- **The ramp bench read every decision as invalid.** A control variable named `q` replaced the
  node vector of Q, so `v(Q)` read the scalar. Fix: control variables take names that no node
  has.

## Common mode and offset

- **VCM followed the input common mode at ss_cold.** Every signal capacitor's left plate was tied
  to VCM in P2A, so each clock returned f C (Vicm - VCM) to vcmgen, which gives way past about
  0.4 uA at ss_cold. VCM moved 240 mV between inputs at 0.6 and 1.2 V (`vcmshift` bench in an
  8 us form, range B, ss_cold). Fix: P2A shorts the left plates of each pair to each other, so
  only differential charge moves. The same bench then reads -0.03 mV.
- **Offset of -0.88 % FS at ff_hot.** The floating short (P1E) was one `tgd`, whose dummies sit
  on its B side only, so at the sampling instant they took charge from RPN alone. The offset grew
  with temperature and with the fast process (-0.14 % FS at tt, -0.48 % at tt and 125 C, -0.44 %
  at ff and 27 C; int1 alone over four clocks, schematic). Fix: a second `tgd` turned round in
  parallel, which gives -0.07 % FS at ff_hot and -0.03 % at tt on the same run. int2's short got
  the same pair.
- **The extracted first integrator shows 0.99 % FS of offset at ss_cold.** The `int1_ratio`
  bench reads 0.18 % FS on the schematic. The drawn cell puts about 0.5 pF of wiring on each
  output and summing node (X1P 528 fF, SUMP 487 fF), against 30-40 fF estimated. With the
  extracted wiring removed from a copy of the netlist the figure is 0.15 %, with only the summing
  and right-plate wiring removed 0.37 %, with only the output wiring removed 0.49 %, so amp1 at
  ss_cold no longer finishes its transfer. Not mended yet: the row `int1_offset` stands in
  `signoff/pending`.
- **The integrators stay at a rail after a start-up from an extreme state.** `make
  startup-checks` pulls every summing node to 0 V or to VDD through 1 kohm until the end of the
  supply ramp (ss_cold). After the reset released, both integrators' outputs stayed at that rail,
  the bitstream held -1 or wandered (-150 and -55 % FS) and the supply power dropped from 19 to
  6-8 uW. The locked start-up rows do not see it, because `startup_cm_mv` compares each common
  mode with its own final value. Cause: vcmgen had no start-up device (next entry). With it, the
  start from 0 V recovers (corrected mean -0.28 % FS); the start from VDD still comes back too
  late for the window (startup_cm 327 mV, toggle 19.9 us), because vcmgen needs about 23 us at
  ss_cold to leave VDD. Mended by XMSPN in vcmgen (entry below) with the ramp-timed por: from
  VDD startup_cm 6.0 mV, toggle 5.8 us, mean 0.00 % FS (corrected -0.28 %); from 0 V 17.9 mV,
  11.7 us, -0.78 % (-0.28 %); the ff_hot hold 9.8 mV (corrected -0.28 %); extracted first
  integrator.
- **vcmgen has no start-up device and does not start by itself.** Alone on a 10 us supply ramp
  (`vcmgen_start` bench, schematic) it stayed in its zero-current state: VCM 0.05 V at tt and
  ss_cold, 0.21 V at ff_hot. With VCM low, XMBPL (gate at VCM) is off, PCAS floats up to XP and
  the P cascode is cut. The mirror state exists too: held at VDD through 1 kohm until 12 us, VCM
  stayed there at tt and ss_cold, because XMBNL is then off and NCAS falls to XN. Fix: two
  devices with their gates at VCM, XMSUP (pfet, PCAS to VSS) and XMSUN (nfet, VDD to NCAS), each
  conducting only in one of the off states. VCM now reads 0.930, 0.763 and 1.124 V at tt, ss_cold
  and ff_hot on the same bench, within 0.07 mV of its value when started from outside.
  - The first cut, XMSUP at W = 0.42 um with its body at VDD, reached 0.6 V only 28 us after the
    ramp at ss_cold: it loses its drive near VCM = 0.4 V, before XMBPL turns on at 0.55-0.6 V at
    -40 C. With W = 4 um and the body at PCAS in its own n-well it takes 7.2 us.
  - W = 2 um, L = 0.5 um started fastest but leaked 9 nA at ff, 125 C, 1.62 V, where its |Vtp| is
    0.13 V. L = 1 um leaks 1.1 nA there.
- **Started from VDD, vcmgen took 22-24 us to bring VCM back.** The reset switches tie the summing
  nodes to VCM, so a summing node held at VDD drags VCM up; XMBNL (gate at VCM) then gives NCAS
  about 1 nA, XMSUN holds NCAS at VCM - Vtn, and the N side sinks 0.15-0.18 uA at VCM = 0.9-1.0 V
  against 0.32 uA running. `make startup-checks` from VDD gave startup_cm 326.9 mV and toggle
  19.9 us (ss_cold). The short `vcmgen_preset` bench (the reset path of both integrators, each
  summing node at VDD through 1 kohm until the ramp ends) shows it in seconds: VCM back within
  20 mV 22.4 us after the ramp at ss_cold. Fix: XMSPN, a long lvt pfet from VCM to NCAS with its
  gate at PCAS and its body at VCM in its own n-well; PCAS falls far below VCM only while the P
  side is starved. `vcmgen_preset`: 8.0 / 4.6 / 3.7 us (ss_cold / tt / ff_hot); VCM unchanged
  within 0.1 mV and supply current within 0.1 % (`vcmgen_start`).
- **The planted amp1 fault stopped being caught.** It changed amp1's schematic, but once int1 was
  drawn every bench simulates amp1 from the extracted layout, so no figure moved. Fix: the planted
  circuit fault is now in the trim decoder, which stays a schematic, and is caught by
  `trim_decode`.
- **CI took 48 minutes and 305 core-minutes.** With the extracted first integrator (1922 wiring
  capacitors) a modulator run takes 35 to 40 core-minutes when eight run together, against 26 to
  29 on the schematic. Tried: Gear 2 at reltol = 2e-3 (kept, about a quarter faster with the same
  decisions over 40 us); dropping the extracted capacitors under 1 fF (5 % faster over 15 us, not
  kept); trapezoidal integration (40 % faster over the first 40 us on the schematic, but over a
  whole run with the extracted integrator still unfinished after 22 core-minutes, not kept). CI
  now carries only the six modulator runs of the locked rows, and its last run took 37.9 minutes and
  254.1 core-minutes. The budget is not met yet:
  `ci_budget` stands in `signoff/pending`.
- **CI still took 37.9 minutes and 254.1 core-minutes.** Over the first 25 us of the modulator
  at ff_hot with the extracted first integrator (one ngspice thread), the matrix load took 231 of
  337 s: device evaluation, not the solver. Signoff's extraction writes each drawn finger as its
  own transistor (474 in int1, against 308 in the schematic). Tried:
  - chgtol = 1e-13 with KLU: 2.2 times faster, but the loop changed. At tt, -0.4 V, the bitstream
    fell into 26-clock limit cycles with runs of 20 equal decisions (`toggle_us` 115 us against
    0 at the default), and at ss_cold the second integrator swung three times as far. Cr2 holds
    40 fC, under that tolerance. Not kept.
  - A 200 ps or 50 ps step limit in the comparator bench in place of 20 ps: 8 times faster, but
    at ss_cold one 1 mV decision flipped (200 ps) or the run stopped on a too-small time step
    (50 ps). Not kept.
  - KLU: 21 % faster on the modulator, a third on `int1_ratio` and `vcmshift`, figures the same
    to five digits on `int1_ratio`. Kept.
  - The project's own extraction (`layout/int1_extract.tcl`, flat, as signoff's) with the
    parallel fingers joined by `layout/merge_fingers.py` into 280 instances of m fingers, each
    with the mean junction area of its fingers and the kit's mult for its mismatch. With KLU the
    25 us run took 166 s against 337 s, with the same accepted time points (9,521) as the unjoined
    netlist. Magic's own `ext2spice merge` was tried first: flattened it keeps one finger's
    junction area, so the joined devices had 45 % more diffusion than drawn; on the hierarchical
    cell it wrote the fingers' total area and M on top of it. Not kept. Kept: the joined
    netlist, whose `int1_ratio` figures match signoff's extraction to four digits at every
    corner.
- **The capacitance readout of the ratio bench missed three MIM units.** In batch mode with no
  analysis, ngspice's "no simulations run" error on stderr landed inside the `show` listing.
  Fix: `show` writes to a file, `quit` ends the run first, and the reader fails on a device line
  with no capacitance line.
- **Magic counts the metal4 over a MIM contact as metal4-to-metal3 overlap.** The capm plane is
  outside Magic's plane order, so it shields nothing: a lone 4.86 um unit extracts 2.12 fF
  between its plates on top of the device, a 1 x 1 um unit 0.09 fF, while the kit's model
  already holds the fringe. On the ratio bench this moves the code-16 ratio by -0.04 % and the
  trim step by about -0.8 % of itself. Not mended: the bench takes the extraction as it stands.
- **The trim units carry more wiring than the large units.** At tt code 16 sits about half a
  step high (untrimmed +0.14 to +0.17 %): the 1 x 1 um units have 6-8 % of wiring against about
  5 % on the 4.86 um units, so the trim lands on code 15. At ss_cold's high capacitance corner
  the step grows to 0.317 % (a 1 x 1 um unit grows 17 %, a 4.86 um unit 4 %), and at ff_hot the
  reach falls to 3.59 %. Both rows are judged at tt only, where they are met.
- **A decimator reference check assumed that one -1 among +1s lowers a word by twice the
  kernel's peak (1536).** The bit meets three words at taps 32 apart, not at the peak. Fix: the
  test checks the total instead; each of the kernel's 32 phases sums to 1024, so the words fall
  by 2048 in all.
- **Icarus 13 refused `$urandom(seed + k)` in the reset test** ("seed must be an integer/time
  variable or a register"). Fix: `$random(seed)` on an int variable.
- **ORFS leaves `drt_antennas.log` empty after a clean route**, so that file gives no count.
  Fix: the antenna count is the last `ANT-0002` line of the route log, and a log without one
  fails.
- **The model's amplifier decks took 62 s a corner.** The open-loop DC sweep shared its deck
  with the floating transfer-phase networks, so every sweep point solved them too, each with gmin
  stepping. Fix: the sweep in its own deck, 8 s.
- **The model under-predicted the ss_cold large-step error, 0.8 % against 15.9 %, with the
  steepest slope as slew rate.** The summing node's jump first throws the output about 1.1 times
  the step the wrong way. Fix: a feedthrough factor from the small step, and the slew rate solved
  from the large step's error at 175 ns (an equivalent, not a measured slope).
- **The model first counted the extracted wiring beside each capacitor as summing-node load**
  (0.22 pF beside Cf1, 26 fF beside Cs_A and Cr1). Fix: it is added to its capacitor, so b1 and
  a1 read 0.1246.
- **The redrawn first integrator's trim step read 0.297-0.310 % at tt (ratio bench, 8 samples),
  over the locked 0.3 %.** Cf1's top-plate straps crossed 2.5 um gaps over its own bottom plate
  at the array's 7.4 um pitch, which raised Cf1 from 4235 to 4284 fF, so a1 = Cr1 / Cf1 sat
  1.4 % under 1/8; the bench's corrected means take the nominal Cf1 / Cr1 of 8, and the
  leftover window residue moved single steps. The trim units themselves were unchanged. Fix:
  Cf1's units at the closest pitch (0.84 um between capms) on one plate, 4238 fF; step
  0.281-0.284 %.
- **Cf1's plate painted after its capm erased the capm in Magic**, which keeps capm on the
  metal3 plane: DRC found MIM contacts without capm and LVS lost the units. Fix: the plate
  first, then capm and contacts.
- **The first redraw shorted LPP to LPN and CRLP to CRLN.** A side's band line took every block
  holding its net, including the other side's block that borrows it for a P2A short, so it ran
  across the axis onto the other side's line at the same height. Fix: a side's line takes only
  its own side's blocks.
- **int1_offset still missed at ss_cold on the redrawn cell: 0.343 % FS (int1_ratio,
  extracted), from 0.99 %.** With twice the clock period it read -0.03 %, so it was settling,
  not charge injection. The bench loaded X1 with a 0.2 pF capacitor through the whole clock,
  while int2 samples X1 only in P1 and leaves it free in the transfer phase. Fix: the bench
  loads X1 with int2's sampling gates and Cs2, which meet it in P1 only, and the phase lines
  with the top level's wire estimates; the offset reads 0.177 % at ss_cold (-0.016 tt,
  -0.062 ff_hot). amp1's degeneration 1.2 times as wide was
  drawn on a side branch too (0.133 % at ss_cold on the old load, 3.2 uA more at tt) and is not
  taken, since the row holds without the power.
- **The comparator's decisions near its threshold chattered at ss_cold after the clock
  generator was resized.** P1 was switched on by a weak 4 um pfet so that its rise could not
  overlap P2A; P1's rise also clocks the comparator, and under the sign-off's `ngbehavior=hsa`
  the slow edge gave wrong decisions within +-3 mV at ss_cold (the model's comparator deck found
  three flips a ramp, and five of 24 offset samples gave no threshold). Fix: P1's pull-up back
  to 8 um; g2 still reads 1.30 ns at ff_hot and the offset rows are met at every corner.
- **The comparator bench took 17.5 minutes at tt with the extracted first integrator as its
  clock load.** Its 3.2 us run resolves every decision at a 20 ps step. Fix: the comparator
  benches load the phase lines with capacitors of the drawn load (int1's gates and extracted
  wiring, int2's gates, the top level's wire estimates); the clockgen bench simulates that load
  whole.
