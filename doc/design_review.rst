Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second reading of the
plan against the specification. Each finding below was shown with a failing case. The table
gives the fix and the test or run that answers it. A finding whose test is not built yet says so.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1. Floating sampling conserves the summing node's common-mode charge, so nothing sets
       it after the supply ramp, and junction leakage at 125 C walks it out of range.
     - high
     - A switched-capacitor common-mode refresh on each amplifier input (Ccm charged to VCM in
       P2, shared in P1) and a power-on reset that shorts Cf and ties summing and right-plate
       nodes to VCM through the ramp.
     - Locked rows ``startup_cm`` and ``startup_toggle`` at every corner (modulator bench).
       ``make startup-checks`` at ss_cold, summing nodes pulled to 0 V or to VDD through 1 kohm
       for the whole ramp. First run: both failed, the integrator outputs stayed at that rail
       after the reset (bitstream mean -150 and -55 % FS), because vcmgen had no start-up
       device (own row ``vcmgen_startup``: VCM 0.05-0.21 V alone on the ramp). With the two
       start-up devices in vcmgen (``vcmgen_startup`` met, 0.763 V at ss_cold) and the extracted
       first integrator: from 0 V it recovers (``startup_cm`` 22.1 mV, toggle 13.6 us, corrected
       mean -0.28 % FS); from VDD it recovers too late (``startup_cm`` 326.9 mV, toggle 19.9 us,
       mean -3.1 % FS), since vcmgen takes about 23 us at ss_cold to come back from VDD. Open
       in ``signoff/pending``. The hold
       run with 1 nA drawn from every summing node at ff_hot (a hundred times the leakage
       estimate) holds: integrator common modes within 10.7 mV of their final values, corrected
       mean -0.28 % FS, as without the current.
   * - R2. A binary trim of 1 x 1 um units misses the 0.3 % step at the 15-to-16 carry in about
       half of 8-sample runs.
     - high
     - Unary trim: 31 separate units, TRIM[4:0] decoded statically to a thermometer code
       (``trimdec``); Cs_A = 0.5 pF, so the step is 0.264 % of Cs_B.
     - ``trimdec`` bench: no decode error over the 64 codes at every corner. ``ratio`` bench
       (extracted capacitors with mismatch, 8 samples a corner): ``trim_step`` 0.286 % and
       ``trim_range`` 4.03 % at tt, ``gain_ratio_trimmed`` within -0.152 % at every corner.
       ``make ratio-samples`` (30 samples at tt): step 0.2825 to 0.2864 %, reach 4.021 to
       4.043 %, trimmed error -0.099 to +0.130 %. The step's spread from mismatch is 0.001 %;
       the trim units' wiring sets its size. At ss_cold's high capacitance corner the step is
       0.317 %, which the tt-only row does not judge.
   * - R3. Range B loads the shared input switch with twice the capacitance; at ss_cold and an
       input common mode of 0.8 V the path settled to 3.5 tau only.
     - high
     - Input, P2A and select gates are lvt and sized for range B at ss_cold and 0.8 V, source
       resistance included; each select gate's RC equals that of the unit it serves.
     - ``settle`` bench at every corner, row ``range_b_settling`` at 0.8 V: 39.0 tau for range B
       at ss_cold (schematic, after the P2A short). ``make settle-sweep`` (0.6, 0.8 and 1.2 V at
       every corner): at least 33.8 tau in eight of nine cases; at ff_hot and 1.2 V the measure
       of trim unit 16 found no crossing of 1e-4, so that case is open in ``signoff/pending``.
       Locked ``gain_ratio_trimmed`` met (-0.152 % worst, ratio bench), but that bench reads
       capacitances and cannot see settling or the input common mode; a charge-transfer check
       at code 16 (nominal capacitors, not in CI) moved the ratio by up to 0.07 % between 0.6
       and 1.2 V. The recorded common-mode sweep of the trimmed ratio is open in
       ``signoff/pending``.
   * - R4. P2A could overlap P1, P1E and P1D at the fast corner, tying the inputs and the
       references to VCM before the sample.
     - high
     - P2A nested inside the P1-low window: P1E falls, P1 and P1D fall, a gap, P2A rises, P2
       rises; mirrored at the other edge. Each enable is taken from the other phase's output.
     - ``clockgen`` bench at every corner prints each gap; rows ``clock_gap_g1`` and
       ``clock_gap_g2`` (at least 1 ns).
   * - R5. Settling sized at ss_cold and power judged at tt do not fit one self-biased
       amplifier (current spreads about 3-4x).
     - medium
     - amp1 sized for at least 5 tau in P2 at ss_cold and at most 25 uA at tt; the locked power
       row is the judge at tt.
     - ``amp1`` bench prints current and settling at every corner; locked ``power`` row.
       ``model`` bench (settling fitted from a 10 mV and a 1.6 V step in the transfer-phase
       network at each corner): SNDR 78.6 dB at ss_cold, 77.0 at tt, 74.8 at ff_hot; the
       locked 70 dB row holds, the 76 dB stretch misses at ff_hot.
   * - R6. The DC-mean budget undercounted the 256-clock window term, leakage (0.5 / A) and the
       offset referral (3 Vos).
     - medium
     - Systematic error held to 1 %: amp1 at least 46 dB at every corner, systematic offset at
       most 0.8 mV, Cs_A / Cr1 within 0.2 %, reference settling within 0.1 %.
     - Locked mean rows at every corner; ``amp1`` bench prints gain and offset at every corner
       (row ``amp1_gain_margin``). ``make mean-mismatch`` (16 samples) is written; it has no
       result yet.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - S1. If Ccm joins the floating right plates in P1, it pulls them towards VCM while the
       left plates sit at the input common mode. Returning the left plates in P2A then drops
       the amplifier inputs by about 0.28 V (range B, ss_cold, inputs at 1.2 V), turning the
       NMOS inputs off.
     - high
     - Ccm joins only the amplifier gates in P1. The P2 switches isolate those from the right
       plates then, so the right plates keep their charge and the floating sampling holds.
     - Row ``mean_range_b`` (range B at input common modes of 0.6 and 1.2 V, ss_cold and
       ff_hot, modulator bench): within 0.8 % FS in three cases; ss_cold at 1.2 V reads
       -26.6 % FS and stays open in ``signoff/pending``.
   * - S2. The phase margins were to be taken in the P2 network alone, with a load that P2 does
       not have. In P1 the feedback factor rises to about 0.87 and the load falls, so the
       crossover rises and the margin falls.
     - medium
     - ``loop1`` and ``loop2`` analyse both networks: P2 (integrating, no next-stage load) and
       P1 (holding: Cf, Ccm and the amplifier input only on the summing node, the next stage's
       sampling capacitor on the output), and print the smaller margin.
     - Locked rows ``int1_dm_pm``, ``int1_cm_pm``, ``int2_dm_pm``, ``int2_cm_pm`` at every corner.
   * - S3. With a1 = b1 = a2 = 1/6 and b2 = 1/2, iterating the loop from reset at 0.9 of full
       scale drives s2 to 1.27 V, far past what amp2 delivers; the mean rows stop at half
       scale and would not show it.
     - high
     - Coefficients rescaled to a1 = b1 = 1/8, a2 = 1/20, b2 = 1/5 (same NTF): Cf1 = 4.0 pF,
       Cs2 = 0.2 pF, Cr2 = 0.05 pF, Cf2 = 1.0 pF. The loop equations then keep s1 and s2 within
       0.38 V up to 0.9 of full scale.
     - Row ``mean_near_full_scale`` (plus and minus 0.9 of full scale, modulator bench,
       every corner): within 1.5 % FS.

Review of the first whole circuit
---------------------------------

The schematic netlists were read and the modulator bench was run at conditions that the benches
in CI did not cover. Figures are from ``signoff sim`` on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - F1. VCM follows the input common mode at ss_cold. Every signal capacitor's left plate was
       tied to VCM in P2A, so each clock returned f C (Vicm - VCM) to vcmgen, which gives way
       past about 0.4 uA at ss_cold. Range A at 1.2 V inputs and +0.4 V read -4.69 % FS, range B
       -26.6 % FS.
     - high
     - P2A shorts the left plates of each pair (Cs bank, Cr1, Cs2, Cr2) to each other instead of
       tying them to VCM, so only differential charge moves. VCM now carries only the
       common-mode refresh and static holds.
     - Own row ``vcm_shift`` (``vcmshift`` bench, both integrators switching in range B, VCM at
       1.2 V inputs minus VCM at 0.6 V): 240.3 mV at ss_cold before the change (schematic, an
       8 us form of the bench), -0.034 mV after it on the schematic, 0.10 mV with the extracted
       first integrator. Locked mean and start-up rows at every corner (corners
       now ss_cold at 1.2 V and ff_hot at 0.6 V), row ``mean_range_b`` at ss_cold (``make modulator-sweep``).
   * - F2. CI did not fit a 2-core machine: 16 modulator runs of 20-25 minutes, about
       350 core-minutes.
     - medium
     - CI carries the six modulator runs of the locked rows. The own modulator rows are the make
       target ``modulator-sweep``. The modulator deck runs at reltol = 2e-3, which took 27 % off
       the run time; over the first 40 us at tt every decision, the power within 0.1 % and the
       integrator outputs within 3 mV stayed as at the default tolerance.
     - ``.ci/run`` prints its wall time and the processor time of every tool it ran. Its last
       clean-clone run, six modulator runs with the extracted first integrator, took
       37.9 minutes and 254.1 core-minutes, past the budget; open in ``signoff/pending``.
   * - F3. Cs_A and Cr1 used different units (4.86 and 4.85 um), so b1 / a1 = 1.004.
     - medium
     - Cs_A, Cr1 and Cf1 (and int2's capacitors) use the same 4.86 um unit.
     - ``int1_ratio`` bench (int1 alone over four clocks, schematic): b1 / a1 within 0.002 % of 1
       at tt and ff_hot. Mismatch row ``int1_ratio_mismatch``, 8 samples at tt: -0.038 to
       0.033 % at 3 sigma. Own row ``mean_corrected`` at every corner.
   * - F4. Offset of -1.01 % FS at ff_hot with 0.6 V inputs, -1.56 % FS on the locked mean row at
       -0.4 V.
     - medium
     - The source was the floating short (P1E): one ``tgd``, whose dummies sit on its B side only,
       so at the sampling instant they took charge from RPN alone. int1 alone showed -0.14 % FS
       at tt, -0.44 % at ff and 27 C, -0.48 % at tt and 125 C, -0.88 % at ff_hot. A second
       ``tgd`` turned round in parallel puts the same dummies on RPP (int2 got the same pair).
     - Own row ``int1_offset`` (``int1_ratio`` bench, every corner): -0.07 % FS at ff_hot, -0.03 %
       at tt. Own row ``mean_corrected`` (modulator, amp1 extracted): from -0.93 % FS to
       -0.08 % at ff_hot; 0.10 % at worst over the locked points of every corner.

Review of the common-mode change
--------------------------------

The change of F1 was read by one reviewer who had no part in it, with the specification and the
changed design, before it was built. The reviewer used hand charge balances and no simulation.
By those estimates the headroom at input common modes of 0.6 and 1.2 V, the charge injection of
the new shorts, the DC path of every floating node, start-up and range B hold.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1. The VCM load of the old circuit, recomputed with the right plates floating in P1,
       is about 0.8 uA in range A and 0.7 uA in range B at ss_cold, so it predicts the same VCM
       shift in both ranges, while range B failed far worse (-26.6 against -4.69 % FS). A second
       cause specific to range B may remain.
     - high
     - The change was built and range B at ss_cold with 1.2 V inputs is run in CI (own row
       ``mean_range_b``). A run of the old circuit with a stiff VCM was not made; it is needed
       only if the row still fails.
     - Row ``mean_range_b`` at ss_cold with 1.2 V inputs: 0 % FS after the change on the
       schematic (corrected mean 0.23 % FS), 0.78 % FS with the extracted first integrator,
       against -26.6 % FS before. No second cause was found. The row is now in
       ``make modulator-sweep``.
   * - C2. The common-mode networks of ``loop1`` and ``loop2`` tied the sampling capacitors to
       VCM. After the change their left plates float in common mode, so the common-mode load of
       the summing node falls and the feedback fraction rises.
     - medium
     - ``loop1`` and ``loop2`` now join the left plates through the P2A short (kit transmission
       gates) with their parasitics to ground.
     - Locked phase-margin rows, schematic: int1 CM 90.5 deg (ss_cold), DM 86.0 deg (ff_hot);
       int2 CM 83.1 deg (ff_hot), DM 88.7 deg (ss_cold).
   * - C3. A step of the input common mode (0.6 to 1.2 V) now moves the summing nodes' common
       mode by an estimated 48 mV (range A) to 87 mV (range B), restored by the refresh with a
       time constant of about 65-73 clocks.
     - low
     - None for DC inputs. The datasheet will state that the input common mode must be settled
       before the reset releases.
     - Not run: an input common-mode step on int1 at ss_cold.
   * - C4. An overlap of P2A with P1 or P1D would now short INP to INN or REFP to REFN.
     - low
     - The measured gaps at ff_hot (g1 1.28 ns, g2 1.20 ns) keep the phases apart.
     - ``clockgen`` bench now holds refsel and counts DP in g1: row ``clock_gap_g1`` 1.09 ns at
       ff_hot (1.28 ns without DP), ``clock_gap_g2`` 1.20 ns.

Drawn first integrator
----------------------

The drawn first integrator, its extraction, the benches around it and the open start-up items
were read, and short runs were made on copies of the benches. Figures are from ``signoff sim``
on the extracted first integrator unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - G1. ``clockgen.sp`` loaded P1E with 50 fF, P2 with 100 fF and DP..DNB with 50 fF, where
       int1 presents 160, 250 and 126-144 fF. With the extracted int1 as load, g1 read 0.13 /
       0.10 / 0.16 ns (tt / ss_cold / ff_hot) and the floating short opened 0.14 ns before the
       first input gate at ff_hot.
     - high
     - The clockgen bench loads clockgen and refsel with the extracted int1, int2, the
       comparator, the trim decoder and the top level's wire estimates, with the loop running.
       Output stages sized for that load, each line switched off by its strong device; P1's
       pull-up stays strong, since its rise clocks the comparator.
     - ``clockgen`` at every corner with the redrawn int1: g1 1.34 ns, g2 1.30 ns, short lead
       1.52 ns (worst, ff_hot), P2 width 185.0 ns (ss_cold). ``comparator_offset`` and
       ``comparator`` rows met at every corner.
   * - G2. int1 was 282.7 x 288.0 um with its switches in two columns at the edges: SUM and X1
       carried 267-273 and 305-308 fF of wiring outside Cf1, P and N tracks ran side by side
       (SUMP-SUMN 68 fF, RPP-RPN 46 fF, X1P-X1N 48 fF), and ``int1_offset`` read 0.99 % FS at
       ss_cold.
     - high
     - Redrawn at 176.9 x 237.0 um: each side's Cf1 one block, a point-symmetric core of Cs_A,
       Cr1 and Cs_X between them, switch blocks where their nets leave the array, shields
       between P and N tracks. The ``int1_ratio`` bench now loads X1 with int2's sampling gates and
       Cs2, which meet it only in P1, instead of a capacitor held through the transfer phase.
     - ``make wiring``: SUM 80 fF and X1 95-98 fF outside Cf1, pairs 1.9 / 9.9 / 3.6 fF.
       ``int1_offset`` -0.016 / 0.177 / -0.062 % FS (tt / ss_cold / ff_hot): met. With the old
       capacitor load the redrawn cell read 0.343 % at ss_cold, and -0.03 % with twice the
       clock period (``doc/failures.md``).
   * - G3. The phase lines switched 1.35 pF of wiring per period against 0.14 pF of gates;
       clockgen and refsel drew 16.8 uW at tt with the extracted int1, and 140 fF of phase
       wiring lay beside right-plate, summing, output or reference tracks.
     - high
     - Phase lines kept in their switch blocks and bands, between supply or VCM lines.
     - ``make wiring``: 0.53 pF on the twelve phase lines, 31 fF beside those tracks.
       ``clock_power`` 14.2 uW at tt. Power row: see the results in the README.
   * - G4. Cs_X's nine array units had their centroid 2.5 um off the others', and its three
       1 x 1 um units sat 70 um away at the ends of the trim row.
     - medium
     - Each half of the core point-symmetric; Cs_X's small units in the centre sites of its
       half.
     - ``ratio`` bench prints Cs_B / Cs_A at code 16 against 2 with each sample's mismatch, row
       ``csb_csa_untrimmed`` (reported) beside the trim rows. At tt on 8 samples: +0.28 to
       +0.33 % before trim, trimmed +0.009 to +0.052 %, step 0.281-0.284 %, reach 4.01-4.03 %.
   * - G5. From a summing node held at VDD, the reset gates drag VCM up and vcmgen's N cascode
       bias starves: VCM came back only 22-24 us after the ramp at ss_cold, and ``make
       startup-checks`` from VDD read 326.9 mV and 19.9 us.
     - high
     - A long lvt pfet from VCM to NCAS, gate on PCAS, body at VCM in its own well, which
       conducts only while the P side starves (11 pA at tt running).
     - New ``vcmgen_preset`` bench, row ``vcmgen_recovery`` (<= 12 us, both presets, every
       corner): 8.04 us from VDD, 11.06 us from 0 V at ss_cold. ``make startup-checks``
       (ss_cold, +0.4 V): from VDD 6.0 mV and 5.8 us, from 0 V 17.9 mV and 11.7 us; hold run at
       ff_hot 9.8 mV. VCM while running moved by 0.1 mV at most.
   * - G6. The power-on reset timed its release from a supply level: 2.04 us (ff_hot) to
       5.44 us (ss_cold), and on a 40 us ramp at tt it released 6.6 us before the ramp ended.
     - medium
     - Release timed from the end of the ramp (a MIM from VDD into a diode, mirrored onto the
       timing node), with a supply-level detector for slow ramps. No resistor of the kit.
     - ``por_release`` 2.39-4.32 us over the corners and the four crossings; ``por_slow_ramp``
       (1 ms ramp) releases at 1.03-1.47 V, at least the 1.0 V where logic is defined. On
       ramps near 100 us the reset releases before the ramp ends (listed in
       ``signoff/pending``).
   * - G7. The settle bench started in P2A with the left plates at 0.216 V, a state the loop
       never has; at ff_hot and 1.2 V a static floor of 2e-4 hid the crossing, and at ss_cold
       it read 39.0 tau where the real start gives 25.5.
     - medium
     - Left plates start at the input common mode (``.ic``), tau from the 1e-2 and 1e-4
       crossings of the floor-corrected error, floor printed apart.
     - ``range_b_settling`` 25.5 tau at ss_cold and 0.8 V (schematic); ``make settle-sweep``:
       all nine cases measured, least 24.3 tau (ss_cold, 1.2 V), floor at most 1.85 ppm in
       range B (own row ``range_b_floor``).

True loop
---------

The six modulator runs of the clean-clone sign-off, the waveforms of short runs on copies of the
modulator deck, the clockgen and comparator benches and the CI timing were read. Figures are
from the clean-clone ``.ci/run`` of commit 42bfc87 (extracted first integrator with the redrawn
amp1), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - H7. amp1's gain over its swing at ff, 1.62 V, 125 C read 44.9 dB against the own 46 dB
       margin; the third recorded attempt met it on the schematic but was not drawn.
     - medium
     - amp1's cascodes 1.5 and its degeneration 1.2 times as wide, drawn with taller fingers
       at the same 35.6 um width (35.6 x 54.7 um; int1 176.9 x 243.3 um).
     - ``make crossings`` on this revision: all 18 rows met, ``amp1_gain_margin`` 47.28 dB at
       ff, 1.62 V, 125 C (59.84 dB at the other end), amp1 24.8 uA at most (ff devices, high
       res and cap). ``amp1`` bench at tt: 19.9 uA.
   * - H2. In the modulator runs 23 to 38 of 258 decisions disagreed with x2's sign, by up to
       28 mV at ff_hot: the implicit steps of about 0.1 ns damped the latch's regeneration.
     - high
     - Breakpoints every 0.1 ns from 0.4 ns before P1's 10 % point to 1.1 ns after it, at the
       lag that a 2 us run of the same deck measures at the corner; the bench counts decisions
       against x2 read as P1 starts to rise, beyond 2 mV (own row ``decision_errors``). The
       clockgen and comparator benches resolve their decisions on 50 ps breakpoints; the
       clockgen bench counts its two (own row ``clock_decisions``).
     - Over 40 us at ff_hot (hand runs on copies of the deck): the 10 ns step alone 5 of 71
       wrong; 0.1 ns breakpoints from 2.6 to 3.8 ns and 0.2 ns from 2.0 to 4.4 ns none, at no
       added run time (5:24 against 5:35); 50 ps from 2.6 to 3.6 ns 6 wrong, since the
       regeneration ran past the window. Full runs (``signoff sim``, tt, ss_cold and ff_hot at
       +-0.4 V, development runs before the clean clone): 0 wrong in every run, 19.0 to
       20.7 minutes each with eight runs sharing eight cores. Clean-clone run:
       ``decision_errors`` 0 in all six runs, ``clock_decisions`` 0 at every corner, and 0 at
       the four crossings (``make crossings``).
   * - H3. Reported power and swings came from the loop of H2: 65.0-65.7 uW at tt, x1 to
       +0.43 V at the end of P1 at ff_hot.
     - medium
     - Rerun on the resolved loop; x1 and x2 at the end of each phase as own figures (rows
       ``x1_swing``, ``x2_swing``, at most 0.4 V) and power at every corner (``power_corners``,
       reported).
     - Clean-clone run: power 61.8 / 24.9 / 134.6 uW (tt / ss_cold / ff_hot, worse input),
       amp1's 3 uA more at tt included; ``x1_swing`` 0.246 V (tt, -0.4 V), ``x2_swing``
       0.067 V (ss_cold, +0.4 V). The development runs of the same six cases, with the
       extraction written in another order, gave 0.248 and 0.069 V.
   * - H1. CI took 200.5 core-minutes against 200: the modulator runs 137 (23 minutes each),
       the clockgen bench 19 on a fixed 20 ps step over 860 ns, vcmshift 8.5, comparator 6.7.
     - high
     - The clockgen bench on 50 ps breakpoints through each CLK edge's switching window and
       the comparator bench through 15 ns after each CLK rise, a 1 ns step ceiling elsewhere;
       the modulator's decision window placed from P1's measured lag. No row's bench was
       shortened.
     - Clean-clone ``.ci/run`` of 42bfc87: both configurations SIGNOFF PASS, 23.7 minutes
       and 165.2 core-minutes on 8 cores; modulator runs 127.4 minutes in all, the longest
       22.1; clockgen 4.3 and comparator 0.7 minutes at three corners (README, CI time).
       Figures of the two benches moved by at most 4 ps, 0.06 mV and 0.22 % of power at tt,
       ss_cold and ff_hot (each bench run before and after at the three corners).
   * - H5. The pending note on MIM mismatch (the kit's combined models give 0.47 % um /
       sqrt(area), the shared notes 2.8 % / sqrt(W L)) was questioned by G11.
     - none
     - G11 is withdrawn: the note is right.
     - No run; the note stays in ``signoff/pending`` until the README and datasheet state the
       model set and the budgets under it.
