# IBADS

IBADS is a second-order switched-capacitor delta-sigma modulator on SKY130 for the bridge and
thermocouple channel of an automotive sensor interface. It samples a 10 kHz band at a 2.56 MHz
clock (OSR 128) and aims at 70 dB SNDR and at most 80 uW from one 1.8 V supply. Both integrators
use self-biased fully differential inverter amplifiers with lvt devices, and floating sampling
decouples the input common mode (0.6 to 1.2 V) from the amplifiers' bias. A pin selects range A
(+-0.8 V differential) or range B (+-0.4 V), and a 5-bit unary trim makes the ratio between the
two ranges exact.

```
 INP,INN ──►┌─────────── int1 ────────────┐ X1 ┌──────── int2 ───────┐ X2 ┌────────────┐
 RANGE ────►│ capbank1: Cs_A, Cs_X, trim  │───►│ Cs2, Cr2, Cf2, Ccm  │───►│ comparator │
 TRIM[4:0] ►│ trimdec (static thermometer)│    │ amp2                │    │ srlatch    │──► BS
 REFP,REFN ►│ Cr1, Cf1, Ccm, amp1         │    │                     │    └─────┬──────┘
            └──────▲────────────▲─────────┘    └─────────▲───────────┘          │
             RST ──┘   DP, DN ──┴──── refsel ◄── P1D, BS ─┴──────────────────────┘
 CLK ──► clockgen ──► P1, P1E, P1D, P2A, P2      vcmgen ──► VCM      por ──► RST
```

The loop is a Boser-Wooley pair of delaying integrators with a one-bit quantizer and
NTF = (1 - z^-1)^2, with a1 = b1 = 1/8 (Cs_A = Cr1 = 0.5 pF, Cf1 = 4.0 pF) and a2 = 1/20,
b2 = 1/5 (Cr2 = 0.05 pF, Cs2 = 0.2 pF, Cf2 = 1.0 pF). In range B the bank adds Cs_X and the
trim units selected by the code, so code 16 gives Cs_B = 2 Cs_A.

## Top-level ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode 0.6 to 1.2 V |
| REFP, REFN | input | references, 1.3 V and 0.5 V |
| CLK | input | 2.56 MHz clock, high for the sampling phase |
| RANGE | input | 0 for range A (+-0.8 V), 1 for range B (+-0.4 V) |
| TRIM4 ... TRIM0 | input | range B trim code, 16 nominal |
| BS | output | bitstream, 1 for a positive decision |

## Decimator

`rtl/decimator.sv` is a sinc-cubed filter that decimates the bitstream by 32: three 17-bit
integrators at 2.56 MHz, three combs at 80 kHz, 16-bit two's complement words with +32768
(full scale) clamped to 32767. The word after clock k uses the bits up to k - 3.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 2.56 MHz clock; BS is sampled on its rising edge |
| rst | input | 1 | asynchronous reset, active high; clears every register; release in step with clk |
| bs | input | 1 | modulator bitstream, 1 = +1, 0 = -1 |
| dout | output | 16 | two's complement word, 80 kS/s, -32768 to 32767 |
| valid | output | 1 | high for the one clock in 32 that follows each new dout |

The POR output is not synchronous to CLK; a two-flop synchroniser of the reset release belongs
between `por` and `rst` at the level that joins them, and is not built here.

## Model

`model/ibads_model.py` runs the loop clock by clock in differential volts, in the order of the
circuit:

- y[n] = sign(s2[n] - Vos + h/2 y[n-1]), the comparator with its offset Vos and hysteresis h;
- s1[n+1] = s1[n] + (Cs1 (x[n] + e1[n]) - Cr1 Vr y[n]) / Cf1;
- s2[n+1] = s2[n] + (Cs2 (s1[n] + e2[n]) - Cr2 Vr y[n]) / Cf2.

Each integrator is solved by charge on its summing node through its amplifier's DC transfer
curve (finite and nonlinear gain, the leak (Csw + Ccm) / (A Cf) and Ccm's share in P1).
Incomplete settling follows Wang's dissertation, section III (slewing, then linear settling),
after a feedthrough kick against the step; the right plates keep Csw / (Cf + Cp + Csw) of the
shortfall when P2 opens. Noise is an estimate, not a simulation: the sampled kT/C of each switch
and capacitor, 4 kT (Csw + Ccm) / Cs^2 a clock, plus each amplifier's `.noise` spectrum at its
summing node, drawn from a fixed seed; ngspice has no periodic noise analysis and its devices
are silent in transient. SNDR comes from a 65536-point four-term Blackman-Harris FFT of the
bitstream, the tone on bin 25 (976.6 Hz) at -6 dBFS, bins 4 to 256 less the tone's three on each
side. The textbook check of the unit tests compares an ideal loop's in-band noise with
pi^4 / (5 OSR^5) times its quantization noise power (Integrated Analog Systems, lecture 10).

Every parameter comes from block simulations that the same command bench makes at the same
corner, through the header and netlist that signoff hands over (`model/blocks.py`): the
capacitors read from int1's extraction (with the wiring beside each) and int2's netlist, each
amplifier's open-loop DC curve, a 10 mV and a 1.6 V step in its transfer-phase network with the
real switches (time constant, feedthrough, equivalent slew rate), its `.noise` at the summing
node, and the comparator's thresholds from a 2 mV-step ramp. No result passes between benches.
The `modulator` bench runs the transistor deck, its figures, the block simulations and the model
over the same 256-clock window (`model_error_pct`, the model's mean minus the transistors').
The `model` bench prints the SNDR.

## Range ratio and trim

`model/trim.py` chooses the trim code: from two DC levels per range it takes each range's gain,
and picks the code whose ratio B / A is closest to 2; a target outside the codes' reach is
reported as such. The `ratio` bench reads every capacitor of the extracted first integrator with
the sample's mismatch (an ngspice run through the sign-off header and netlist), groups the plates
by the switches that drive them, predicts the corrected 256-clock means of the loop at +-0.4 V in
range A and +-0.2 V in range B at every code, and runs the trim procedure on them. The kit's MIM
model and the extracted wiring have no supply or temperature term, so one readout serves the
trim condition (1.8 V, 27 C) and the corner. The bench sees neither the input common mode nor
incomplete settling; a charge-transfer check at code 16 moved the ratio by up to 0.07 % between
input common modes of 0.6 and 1.2 V, which stays listed in `signoff/pending`.

## Results

Figures below come from the sign-off run of `.ci/run` on a clean clone of commit 42bfc87, at
tt (1.8 V, 27 C, input common mode 0.9 V), ss_cold (1.62 V, -40 C, 1.2 V) and ff_hot (1.98 V,
125 C, 0.6 V). The first integrator, amp1 included, is drawn: every bench that holds it
simulates its capacitance-only extraction, and the clock generator's bench simulates it as the
generator's load. The rest of the circuit is simulated from the schematics, with junction areas
and estimated wire loads. The modulator runs resolve every comparator decision on 0.1 ns
breakpoints over its window, and none of their decisions disagrees with x2's sign. Model
figures come from the Python model with its block parameters simulated at the same corner; its
noise is an estimate and each SNDR is one noise seed. Every locked row and every own row of
`signoff/ibads.toml` is met, and both configurations end in SIGNOFF PASS. Both stretch rows are
missed. `signoff/pending` still lists the recorded runs owed and the review faults not built
yet, so IBADS is not released. The datasheet is `doc/datasheet.md`.

| row | limit | worst figure | where | run |
|---|---|---|---|---|
| mean_typical | -2 to 2 % FS | -0.78 | tt, +0.4 V (one 256-clock step) | modulator, int1 extracted |
| mean_corners | -2 to 2 % FS | 0.78 | ss_cold, -0.4 V, and -0.78 at tt, +0.4 V (0 in the other four runs) | modulator, int1 extracted |
| model_agreement | -2 to 2 % FS | 0.78 | ss_cold, +0.4 V (0 in the other five runs) | modulator: model and int1 extracted |
| amp1_dm_gain | >= 40 dB | 51.0 | ff_hot (59.1 tt) | amp1, extracted |
| amp1_cm_gain | <= 0 dB | -11.8 | ff_hot | amp1, extracted |
| int1_cm_pm | >= 45 deg | 89.4 | ss_cold, worse of P1 and P2 | loop1, amp1 extracted, int1 wiring from its extraction |
| int1_dm_pm | >= 45 deg | 83.7 | ss_cold, worse of P1 and P2 | loop1, as above |
| int2_cm_pm | >= 45 deg | 83.1 | ff_hot | loop2, schematic |
| int2_dm_pm | >= 45 deg | 88.7 | ss_cold | loop2, schematic |
| startup_cm | <= 100 mV | 10.9 | ss_cold, -0.4 V | modulator, int1 extracted |
| startup_toggle | <= 20 us | 0 | every run | modulator, int1 extracted |
| power | <= 80 uW | 61.8 | tt, +0.4 V (61.8 at -0.4 V) | modulator, int1 extracted |
| power_stretch (stretch) | <= 40 uW | 61.8 | tt: missed | modulator, int1 extracted |
| sndr | >= 70 dB | 75.5 | ff_hot (76.7 tt, 78.7 ss_cold), one noise seed | model, blocks at each corner |
| sndr_stretch (stretch) | >= 76 dB | 75.5 | ff_hot: missed | model |
| gain_ratio_trimmed | -0.2 to 0.2 % | 0.064 | tt, 8 samples a corner (-0.043 to 0.064 over all) | ratio, int1 extracted |
| gain_ratio_untrimmed (reported) | | -0.26 to 0.92 | every corner, code 16 | ratio, int1 extracted |
| csb_csa_untrimmed (own, reported) | | -0.26 to 0.91 | every corner, code 16 | ratio, int1 extracted |
| trim_step | <= 0.3 % | 0.284 | tt, 8 samples | ratio, int1 extracted |
| trim_range | >= 3.5 % | 4.01 | tt, 8 samples | ratio, int1 extracted |
| decimator_bench, decimator_reset | 0 | 0, 0 | RTL in Icarus | decimator |
| decimator_route, setup and hold slack | 0, >= 0 ns | 0, 306.3 ns, 0.224 ns | slow and fast corners, 5 % derate | flow, OpenROAD on sky130hd |
| mean_corrected (own) | -1 to 1 % FS | 0.128 | ss_cold, -0.4 V (-0.093 to 0.128 over all six runs) | modulator, int1 extracted |
| decision_errors (own) | 0 | 0 | all six runs | modulator, int1 extracted |
| x1_swing (own) | <= 0.4 V | 0.246 | tt, -0.4 V (0.207 to 0.246 over the six runs) | modulator, int1 extracted |
| x2_swing (own) | <= 0.4 V | 0.067 | ss_cold, +0.4 V (0.052 to 0.067) | modulator, int1 extracted |
| power_corners (own, reported) | | 24.9 / 61.8 / 134.6 uW | ss_cold / tt / ff_hot, worse input | modulator, int1 extracted |
| vcm_shift (own) | +-10 mV | 0.07 | ff_hot | vcmshift, int1 extracted |
| int1_offset (own) | +-0.3 % FS | 0.047 | ss_cold (-0.042 ff_hot) | int1_ratio, int1 extracted |
| amp1_gain_margin (own) | >= 46 dB | 51.0 | ff_hot (47.3 at ff, 1.62 V, 125 C in `make crossings`) | amp1, extracted |
| amp1_offset (own) | +-0.8 mV | 0 | every corner | amp1, extracted |
| amp1_current (own) | <= 25 uA | 19.9 | tt | amp1, extracted |
| amp1_settling (own) | >= 5 tau | 8.2 | ss_cold | amp1, extracted |
| amp1_offset_mismatch (own) | mean of 200 samples within +-0.8 mV | -0.27 | tt | amp1_vos, extracted |
| amp1_offset_sigma (own, reported) | | 2.26 mV | tt, 200 samples | amp1_vos, extracted |
| comparator_offset_sigma (own) | <= 10 mV | 4.3 | tt, 8 samples | comparator_offset, schematic |
| comparator_hysteresis (own) | +-10 mV | 4.1 | tt, 8 samples | comparator_offset, schematic |
| int1_ratio_mismatch (own) | 3 sigma within +-0.2 % | -0.119 to 0.048 | tt, 8 samples | int1_ratio, int1 extracted |
| amp2 rows (own) | >= 40 dB, <= -6 dB, <= 5 uA, >= 4 tau | 51.8 dB, -13.1 dB, 4.35 uA, 6.3 tau | worst corner each | amp2, schematic |
| range_b_settling (own) | >= 10 tau | 25.5 | ss_cold, 0.8 V common mode | settle, schematic |
| range_b_floor (own) | <= 100 ppm | 1.85 | ff_hot, 1.2 V common mode | settle, schematic |
| trim_decode, comparator_sign (own) | 0 errors | 0 | every corner | trimdec, comparator |
| clock_gap_g1, clock_gap_g2 (own) | >= 1 ns | 1.33, 1.30 | ff_hot (g1 counts the DAC gates) | clockgen, loaded by int1 extracted and int2 |
| clock_short_lead (own) | >= 1 ns | 1.52 | ff_hot | clockgen, as above |
| clock_p2_width (own) | >= 175 ns | 185.0 | ss_cold | clockgen, as above |
| clock_decisions (own) | 0 | 0 | every corner | clockgen, as above |
| clock_power (own, reported) | | 14.2 uW | tt | clockgen, as above |
| por_release (own) | 2 to 5 us | 2.41 to 4.32 | ff_hot to ss_cold | por, schematic, loaded by the reset gates |
| por_slow_ramp (own) | >= 1.0 V | 1.04 | ff_hot (1.47 ss_cold) | por, schematic |
| vcmgen_startup (own) | >= 0.6 V | 0.763 | ss_cold (0.930 tt, 1.124 ff_hot) | vcmgen_start, schematic |
| vcmgen_recovery (own) | <= 12 us | 11.1 | ss_cold, from 0 V (8.0 from VDD) | vcmgen_preset, schematic |

Against the clean-clone run of 2a80fb1 (coarse decisions, amp1 before its redraw), these
figures moved: power at tt 65.0-65.7 to 61.8 uW, at ff_hot 146-150 to 134.2-134.6 uW and at
ss_cold 23 to 24.9 uW (the resolved decisions take about 9 % off, amp1's 3 uA more at tt adds
about 5 uW); x1 at the phase ends from up to 0.43 V to 0.246 V and x2 from 0.21 to 0.067 V;
mean_corrected from 0.157 to 0.128 % FS; startup_cm from 11.5 to 10.9 mV; model_agreement from
1.56 to 0.78 % FS; the mean rows by one 256-clock step (-0.78 % FS at tt and now 0.78 % FS at
ss_cold, -0.4 V); the model's SNDR, which takes amp1's new figures, from 75.7 / 77.0 / 78.4 to
75.5 / 76.7 / 78.7 dB (ff_hot / tt / ss_cold); amp1's rows as recorded after its redraw. A
development run of the same six cases, whose extraction was written in another order, gave
the same rows within one window step, x1 up to 0.248 V and x2 up to 0.069 V: the loop's
trajectory follows the simulator's rounding, not only the circuit. The own rows
mean_near_full_scale and mean_range_b are in `make modulator-sweep`, not run on this revision.

The first integrator is drawn whole in Magic (`layout/int1.tcl`, amp1 from `layout/amp1.tcl`):
176.9 x 243.3 um. Each side's Cf1 is one block of 80 units 0.84 um apart on one bottom plate,
with its top-plate straps over that plate. Between the two blocks a core holds Cs_A, Cr1 and
Cs_X, side P left of the axis and side N as its point image, each half point-symmetric about its
centre, so the three share one centroid; Cs_X's three 1 x 1 um units sit in the half's two
centre sites, and a ring of dummies surrounds the array. The switches sit in short blocks where
their nets leave the array: reset, transfer and common-mode refresh gates beside amp1 above it,
input, range and DAC gates between it and the trim row, the floating short under the core
between the right plates' risers. Metal2 bands above and below the array join the nets. Every
right-plate and summing line has a supply line beside it, the phase lines run between VDD and
VCM or VSS, and no P line runs beside an N line without a shield. amp1 alone is 35.6 x 54.7 um
with interdigitated input pairs.

The wiring from the extraction (`make wiring`, `layout/wiring.py`), against the first drawing:

| net or pair | this layout, fF | first drawing, fF |
|---|---|---|
| SUMP / SUMN outside Cf1 | 80.7 / 80.7 | 266.5 / 273.2 |
| X1P / X1N outside Cf1 | 100.6 / 103.6 | 307.5 / 304.8 |
| RPP / RPN | 169.5 / 171.1 | 295.6 / 297.0 |
| SUMP-SUMN, RPP-RPN, X1P-X1N | 1.9, 9.9, 3.6 | 67.7, 46.2, 47.6 |
| twelve phase lines, sum | 531 | 1348 |
| phase lines beside right-plate, summing, output or reference tracks | 31 | 140 |

DRC (KLayout deck and Magic) and LVS are clean in `signoff run signoff/int1.toml`, whose rows
give, on the extracted netlist, amp1's gain and b1 / a1 against 1 at every corner. Its
capacitance-only extraction replaces the schematic of int1 in every bench of
`signoff/ibads.toml`. The project makes that netlist itself (`layout/int1_extract.tcl`, flat, as
signoff's), and `layout/merge_fingers.py` joins the parallel fingers of each drawn device into
one instance of m fingers with their mean junction area and the kit's mult for mismatch. Signoff's
LVS matches it against the schematic.

![first integrator layout](doc/int1_layout.png)

![amp1 layout](doc/amp1_layout.png)

### Recorded sweeps

These runs are longer than CI allows. Each is a make target, and its result is recorded here,
on this revision's layout unless an item says otherwise.

- `make crossings` (`sweeps/crossings.toml`, the project's rows on each block's shortest bench
  at ss, 1.98 V, -40 C; ff, 1.62 V, 125 C; ss devices with low res and cap; ff devices with high
  res and cap; amp1 and int1 extracted), run on this revision: SIGNOFF PASS, all 18 rows met,
  5.0 minutes with two runs at a time. amp1's gain over its swing reads 47.28 dB at ff, 1.62 V,
  125 C against the own 46 dB margin (59.84 dB at the other end), common-mode gain -11.2 dB or
  better, 17.4 tau or more, 15.5 to 24.8 uA; int1 phase margins 83.5 deg (DM) and 91.1 deg
  (CM) or more; comparator_sign 0 at all four, where the run before P1's strong pull-up came
  back left it without a figure at ss, 1.98 V, -40 C; clock gaps 1.42 / 1.33 ns or more. The
  clockgen bench's two loop decisions agree with x2 at all four. amp2 draws 5.71 uA with ff
  devices and high res and cap, over its 5 uA budget, which is judged at tt only.
- `make settle-sweep` (both ranges at input common modes 0.6, 0.8 and 1.2 V at every corner,
  schematic bank, left plates started at the input common mode): every case is measured. Range
  B settles to at least 24.3 time constants (ss_cold, 1.2 V) and range A to at least 36.9; the
  static floor is at most 1.85 ppm in range B and 19.1 ppm in range A (ff_hot, 1.2 V).
- `make startup-checks` (ss_cold, +0.4 V, every summing node pulled to 0 V or to VDD through
  1 kohm until the ramp ends, extracted first integrator of the first drawing, with the vcmgen
  pull and the ramp-timed reset): from VDD startup_cm 6.0 mV, toggle 5.8 us, mean 0.00 % FS
  (corrected -0.28 %); from 0 V 17.9 mV, 11.7 us, -0.78 % FS (-0.28 %). The hold run (ff_hot,
  1 nA drawn from every summing node) holds: 9.8 mV, corrected -0.28 % FS.
- `make ratio-samples` (30 mismatch samples at tt, ratio bench, first drawing): trim step 0.2825
  to 0.2864 %, reach 4.021 to 4.043 %, trimmed error -0.099 to +0.130 %, codes 15 and 16. Not
  rerun on this layout.
- `make ratio-cm-sweep`, `make modulator-sweep` and `make mean-mismatch` are written and not
  run on this revision.

### Planted faults

Each is a patch in `tests/faults/` that the sign-off applies to a copy; all four were caught in
the last clean-clone run.

| fault | caught by |
|---|---|
| trim decoder: a complement line taken from the wrong thermometer line | `trim_decode` |
| second integrator: DAC switches on the other decision line (model SNDR about 45 dB) | `sndr` |
| decimator: the second comb's delay loaded from the wrong stage | `decimator_bench` |
| amp1 layout: a metal strip on the wrong net | LVS in `signoff/int1.toml` |

## Design notes

- Every switch is lvt. Standard-threshold gates are nearly off at mid-rail at ss_cold
  (1.62 V, -40 C), where the unit transmission gate reads about 240 kohm at 0.8 V.
- A deselected trim unit is held at VCM by one minimum lvt pfet driven by its select line;
  Cs_X keeps a transmission gate for its hold. The trim decoder is a pre-decode of the upper and
  lower bits followed by one AOI21 and one inverter per line.
- Both amplifiers are the self-biased "new inverter" (Wang's dissertation, "Micro Power
  Delta-Sigma Analog-to-Digital Converters based on Novel Self-Biased Inverter Amplifiers",
  section V.B): shared source degeneration driven from the output common mode, lvt cascodes
  biased by level-shifted replica stacks. The degeneration that gives -12 dB of common-mode gain
  also caps the output current, so large steps slew; amp1 is sized for 0.4 % large-step error at
  ss_cold. Its current spreads 3.1 times between tt (19.9 uA) and ss_cold (6.4 uA), both from
  the `amp1` bench on the extracted amp1.
- The common-mode refresh capacitor meets only the amplifier gates in P1, never the floating
  right plates, so floating sampling keeps the input common mode away from the amplifier bias.
- In P2A the left plates of each capacitor pair (sampling bank, Cr1, Cs2, Cr2) are shorted to
  each other, not tied to VCM. Only differential charge moves, so no signal capacitor returns
  its common-mode charge to vcmgen, and VCM stays put whatever the input common mode (`vcmshift`
  bench: 0.04 mV between inputs at 0.6 and 1.2 V). A step of the input common mode moves the
  summing nodes by tens of millivolts until the refresh restores them over about 25 us, so the
  input common mode should be settled before the reset releases.
- The floating short (P1E) is a pair of dummy-compensated gates turned against each other, so
  their dummies take equal charge from both right plates. With one gate, the dummies' charge
  gave -0.88 % FS of offset at ff_hot.
- vcmgen is a replica half of amp1 with its input tied to its output; it sits 35-105 mV above the
  amplifiers' output common mode, which gives the P cascodes their headroom at ff_hot. Its bias
  has two off states (VCM at VSS cuts the P cascode, VCM at VDD the N cascode). Two start-up
  devices with their gates at VCM, each conducting only in one of those states, pull the cascode
  bias line. A summing node held at VDD through the reset drags VCM up and starves the N
  cascode bias, so a long lvt pfet from VCM to NCAS, gate on PCAS and body at VCM in its own
  well, conducts while the P side starves (11 pA at tt when running). The `vcmgen_preset` bench
  holds every summing node at a rail through the ramp and times VCM's return.
- The power-on reset times its release from the end of the supply ramp: a MIM from VDD charges
  a diode whose current decays as C n Ut / t once the ramp stops, mirrored onto the timing
  node, so the spreads of its parts largely cancel (2.4 to 4.3 us over the corners and the four
  crossings, `por` bench, schematic). A level detector that tracks Vtn + |Vtp| holds the reset
  on slow ramps until VDD passes 1.03 to 1.47 V. Ramps near 100 us can release before they end;
  this is listed in `signoff/pending`.
- The clock generator switches each phase line off through a strong device and on through a
  weak one, which keeps the gaps with the drawn load. P1 is the exception: its rise clocks the
  comparator, which decided wrongly within a few millivolts of its threshold at ss_cold on a
  slow edge.

## Running it

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout,
netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Python 3 with NumPy and pytest (matplotlib for the datasheet's plots), and `signoff`, the project's sign-off command (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`.

```
make         # netlists from the schematics and the layout into build/
make demo    # the modulator at the typical corner at +-half scale; prints each bitstream mean
make test    # everything above, unit tests, and signoff run on every configuration in signoff/
make sweeps  # the recorded sweeps below CI: modulator-sweep, settle-sweep, mean-mismatch,
             # startup-checks, ratio-samples; make crossings runs the corner crossings
make decimator decimator-flow   # the decimator's bench and reset test, and its flow
make datasheet-plots            # doc/*.png from the last sign-off run in build/signoff/ibads
```

`.ci/run` installs the packages it uses, runs `make test` with an empty home folder, prints
`signoff/pending`, and then prints its wall time and the processor time of every tool it ran.
Its last clean-clone run (commit 42bfc87, this host, 8 cores) ended in SIGNOFF PASS for
`ibads.toml` (the three planted faults caught) and SIGNOFF PASS for `int1.toml` (the layout
fault caught), exit 0, in 23.7 minutes and 165.2 core-minutes, within the 30 minutes and 200
core-minutes allowed. The table gives each bench's time in that run, summed over its runs from
the first and last file times of each run's folder (`build/signoff/*/spec/BENCH/*`), one
ngspice thread a run; the shell's processor time of 165.2 core-minutes is the figure that
counts.

| bench | runs | minutes, sum | longest run | note |
|---|---|---|---|---|
| modulator | 6 | 127.4 | 22.1 | sets CI's wall time; each run starts with a 2 us run for P1's lag (0.6 min) |
| vcmshift | 3 | 7.6 | 2.7 | |
| clockgen | 3 | 4.3 | 1.6 | 50 ps breakpoints over the edges' windows; a 20 ps step throughout took 19 |
| settle | 6 | 4.0 | 0.7 | |
| amp1 | 3 | 3.2 | 1.3 | and 3.7 in `int1.toml` |
| int1_ratio | 11 | 3.2 | 0.4 | and 1.9 in `int1.toml` |
| comparator_offset | 8 | 3.2 | 0.5 | |
| flow | 1 | 2.8 | 2.8 | wall time; the flow runs 4 threads |
| model | 3 | 2.1 | 0.8 | |
| amp1_vos | 200 | 1.3 | | |
| por, comparator, trimdec, amp2, ratio, vcmgen_preset, loop1, loop2, vcmgen_start, decimator | 55 | 3.0 | 0.3 | the comparator bench on 50 ps breakpoints: 0.7, against 6.7 on a 20 ps step |
| planted faults | 3 | 1.6 | 1.2 | |

On a 2-core host of this speed the same work would take about 83 minutes of CI's 120 (an
estimate from these core-minutes, not a run), the six modulator runs, two at a time, about 66
of them.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: amp1, amp2, vcmgen, por, tg, tgd, capbank1, trimdec, comparator, srlatch, clockgen, refsel |
| `spice/` | levels above: int1, int2, ibads |
| `benches/` | ngspice decks, the modulator, model and ratio command benches, the decimator's bench and reset test |
| `model/` | the loop model, its block simulations and fits, the trim procedure |
| `rtl/`, `flow/` | the decimator, and its OpenROAD flow script and constraints |
| `layout/` | Magic scripts of the drawn cells, and the script of the layout picture |
| `signoff/` | the sign-off configurations (`ibads.toml` of kind models, `int1.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `sweeps/` | configurations of the recorded sweeps that CI does not run |
| `tests/` | unit tests of the measurements, the model, the trim procedure and the decimator's reference, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots (`doc/plots.py`), design review table, design failures, layout pictures |
