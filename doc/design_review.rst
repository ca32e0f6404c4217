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
       Not run yet: the start-up runs with the summing nodes preset to 0 V and VDD, and the
       hold run with a forced leakage current at ff_hot.
   * - R2. A binary trim of 1 x 1 um units misses the 0.3 % step at the 15-to-16 carry in about
       half of 8-sample runs.
     - high
     - Unary trim: 31 separate units, TRIM[4:0] decoded statically to a thermometer code
       (``trimdec``); Cs_A = 0.5 pF, so the step is 0.264 % of Cs_B.
     - ``trimdec`` bench: no decode error over the 64 codes at every corner. Not built yet:
       the ratio bench behind the locked ``trim_step`` and ``trim_range`` rows, and the
       30-sample run.
   * - R3. Range B loads the shared input switch with twice the capacitance; at ss_cold and an
       input common mode of 0.8 V the path settled to 3.5 tau only.
     - high
     - Input, P2A and select gates are lvt and sized for range B at ss_cold and 0.8 V, source
       resistance included; each select gate's RC equals that of the unit it serves.
     - ``settle`` bench at every corner, row ``range_b_settling``: 26.6 tau for range B at
       ss_cold and 0.8 V (schematic, sign-off run). Not built yet: the locked ``gain_ratio_trimmed`` row (ratio bench) and the
       common-mode sweep of both ranges at every corner.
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
       The model's SNDR with simulated settling is not built yet.
   * - R6. The DC-mean budget undercounted the 256-clock window term, leakage (0.5 / A) and the
       offset referral (3 Vos).
     - medium
     - Systematic error held to 1 %: amp1 at least 46 dB at every corner, systematic offset at
       most 0.8 mV, Cs_A / Cr1 within 0.2 %, reference settling within 0.1 %.
     - Locked mean rows at every corner; ``amp1`` bench prints gain and offset at every corner
       (row ``amp1_gain_margin``). Not run yet: the 16-sample mismatch run of the mean.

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
