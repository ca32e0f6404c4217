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

## Results

Figures below come from the sign-off run of `.ci/run` on a clean clone of this revision's
layout and circuits, at tt (1.8 V, 27 C, input common mode 0.9 V), ss_cold (1.62 V, -40 C,
1.2 V) and ff_hot (1.98 V, 125 C, 0.6 V). The first integrator, amp1 included, is drawn: every
bench that holds it simulates its capacitance-only extraction. The rest of the circuit is
simulated from the schematics, with junction areas and estimated wire loads. Unmet rows and
parts not built yet are listed in `signoff/pending`, so the sign-off verdict is SIGNOFF OPEN,
not PASS. Not built yet: the model, the ratio bench, the decimator.

| row | limit | worst figure | where | run |
|---|---|---|---|---|
| mean_typical | -2 to 2 % FS | -0.78 | tt, +0.4 V | modulator, int1 extracted |
| mean_corners | -2 to 2 % FS | -0.78 | tt, +0.4 V (one 256-clock step; -0.78 to 0.78 over all six runs) | modulator, int1 extracted |
| model_agreement | -2 to 2 % FS | not built |  | pending: model |
| amp1_dm_gain | >= 40 dB | 48.7 | ff_hot (59.0 tt, 57.7 ss_cold) | amp1, extracted |
| amp1_cm_gain | <= 0 dB | -12.7 | ff_hot | amp1, extracted |
| int1_cm_pm | >= 45 deg | 89.7 | ss_cold, worse of P1 and P2 | loop1, amp1 extracted |
| int1_dm_pm | >= 45 deg | 85.4 | ff_hot, worse of P1 and P2 | loop1, amp1 extracted |
| int2_cm_pm | >= 45 deg | 83.1 | ff_hot | loop2, schematic |
| int2_dm_pm | >= 45 deg | 88.7 | ss_cold | loop2, schematic |
| startup_cm | <= 100 mV | 15.1 | ff_hot, +0.4 V | modulator, int1 extracted |
| startup_toggle | <= 20 us | 5.8 | ss_cold, -0.4 V (0 at tt and ff_hot) | modulator, int1 extracted |
| power | <= 80 uW | 68.5 | tt, -0.4 V | modulator, int1 extracted |
| power_stretch (stretch) | <= 40 uW | 68.5 | tt | modulator: missed |
| sndr, sndr_stretch | >= 70 dB, >= 76 dB | not built |  | pending: model |
| gain_ratio_trimmed, untrimmed, trim_step, trim_range | | not built |  | pending: ratio bench |
| decimator rows and flow rows | | not built |  | pending: decimator |
| mean_corrected (own) | -1 to 1 % FS | -0.29 | ff_hot, +0.4 V (-0.28 to 0.16 over all six runs) | modulator, int1 extracted |
| vcm_shift (own) | +-10 mV | 0.11 | ss_cold | vcmshift, int1 extracted |
| int1_offset (own) | +-0.3 % FS | 0.99 | ss_cold: missed, pending (-0.22 ff_hot, -0.10 tt) | int1_ratio, int1 extracted |
| amp1_gain_margin (own) | >= 46 dB | 48.7 | ff_hot | amp1, extracted |
| amp1_offset (own) | +-0.8 mV | 0 | every corner | amp1, extracted |
| amp1_current (own) | <= 25 uA | 16.8 | tt | amp1, extracted |
| amp1_settling (own) | >= 5 tau | 7.3 | ss_cold | amp1, extracted |
| amp1_offset_mismatch (own) | mean of 200 samples within +-0.8 mV | -0.12 | tt | amp1_vos, extracted |
| amp1_offset_sigma (own, reported) | | 2.00 mV | tt, 200 samples | amp1_vos, extracted |
| comparator_offset_sigma (own) | <= 10 mV | 5.1 | tt, 8 samples | comparator_offset, schematic |
| comparator_hysteresis (own) | +-10 mV | 4.1 | tt, 8 samples | comparator_offset, schematic |
| int1_ratio_mismatch (own) | 3 sigma within +-0.2 % | -0.129 to 0.080 | tt, 8 samples | int1_ratio, int1 extracted |
| amp2 rows (own) | >= 40 dB, <= -6 dB, <= 5 uA, >= 4 tau | 51.8 dB, -13.1 dB, 4.35 uA, 6.3 tau | worst corner each | amp2, schematic |
| range_b_settling (own) | >= 10 tau | 39.0 | ss_cold, 0.8 V common mode | settle, schematic |
| trim_decode, comparator_sign (own) | 0 errors | 0 | every corner | trimdec, comparator |
| clock_gap_g1, clock_gap_g2 (own) | >= 1 ns | 1.09, 1.20 | ff_hot (g1 counts the DAC gates) | clockgen, schematic |
| por_release (own) | 2 to 5 us | 5.44 | ss_cold: missed, pending | por, schematic |
| vcmgen_startup (own) | >= 0.6 V | 0.763 | ss_cold (0.930 tt, 1.124 ff_hot) | vcmgen_start, schematic |

The extracted wiring raised the power at tt from 50.5 uW (schematic first integrator, same
bench) to 66.5-68.5 uW, the clock and switch lines of the drawn cell being switched every period.
The own rows mean_near_full_scale and mean_range_b moved to `make modulator-sweep`; on the
schematic first integrator they read 0.16 % FS (ff_hot, -0.72 V) and 0 % FS (range B at ss_cold
with 1.2 V inputs), and with the extracted one, in the clean-clone run above, range B
read 0.78 % FS.

The first integrator is drawn whole in Magic (`layout/int1.tcl`, amp1 from `layout/amp1.tcl`):
282.7 x 288.0 um. The Cs_A, Cr1, Cs_X and Cf1 units of both sides share one common-centroid
array of 4.86 um MIM units with a ring of dummies, the 1 x 1 um trim units sit in a row below it
with their select and hold gates, the switches in a column on each side, amp1 above the array.
amp1 alone is 35.6 x 48.4 um with interdigitated input pairs. DRC (KLayout deck and Magic) and
LVS are clean in `signoff run signoff/int1.toml`, whose rows give, on the extracted netlist, amp1
48.7 dB of gain at ff_hot and b1 / a1 within 0.031 % of 1 at every corner. Its capacitance-only
extraction replaces the schematic of int1 in every bench of `signoff/ibads.toml`. The project
makes that netlist itself (`layout/int1_extract.tcl`, flat, as signoff's), and
`layout/merge_fingers.py` joins the parallel fingers of each drawn device into one instance of
m fingers with their mean junction area and the kit's mult for mismatch: 280 transistors in
place of 474, which halves a modulator run with the same time points. Signoff's LVS matches it
against the schematic, and on `int1_ratio` it gives signoff's own extraction's figures to four
digits at every corner.

![first integrator layout](doc/int1_layout.png)

![amp1 layout](doc/amp1_layout.png)

### Recorded sweeps

These runs are longer than CI allows. Each is a make target, and its result is recorded here.
The three below were made before the first integrator was drawn, on its schematic (amp1
extracted in the start-up checks, schematic in the crossings).

- `make crossings` (`sweeps/crossings.toml`, schematic, the project's rows on each block's
  shortest bench at ss, 1.98 V, -40 C; ff, 1.62 V, 125 C; ss devices with low res and cap; ff
  devices with high res and cap): every row holds except amp1's gain over its swing at ff,
  1.62 V, 125 C, 45.0 dB against the own 46 dB margin (52.7 dB small-signal, the locked 40 dB
  holds). It is listed in `signoff/pending`. amp2 draws 5.71 uA with ff devices and high res and
  cap, over its 5 uA budget, which is judged at tt only.
- `make settle-sweep` (both ranges at input common modes 0.6, 0.8 and 1.2 V at every corner):
  range B settles to at least 33.8 time constants in eight of nine cases (least at ss_cold and
  1.2 V). At ff_hot with 1.2 V inputs the run fails: the left plate of trim unit 16 never comes
  within 1e-4 of its final value in the sampling phase, so its measure finds nothing. The case is
  listed in `signoff/pending`.
- `make startup-checks` (ss_cold, +0.4 V, every summing node pulled to 0 V or to VDD through
  1 kohm until the ramp ends), run with the extracted first integrator after vcmgen got its
  start-up devices. From 0 V the modulator recovers (startup_cm 22.1 mV, toggle 13.6 us, mean
  -0.78 % FS, corrected -0.28 %). From VDD it recovers too late: startup_cm reads 326.9 mV,
  toggle 19.9 us, mean -3.1 % FS (corrected -1.08 %), because vcmgen needs about 23 us at
  ss_cold to come back from VDD. This case is listed in `signoff/pending`. Before the start-up
  devices both runs stayed at the rail (-150 and -55 % FS). The hold run in the same target
  (ff_hot, 1 nA drawn from every summing node) holds: integrator common modes within 10.7 mV,
  corrected mean -0.28 % FS.
- `make modulator-sweep` and `make mean-mismatch` are written and not run on this revision.

## Design notes

- Every switch is lvt. Standard-threshold gates are nearly off at mid-rail at ss_cold
  (1.62 V, -40 C), where the unit transmission gate reads about 240 kohm at 0.8 V.
- A deselected trim unit is held at VCM by one minimum lvt pfet driven by its select line;
  Cs_X keeps a transmission gate for its hold. The trim decoder is a pre-decode of the upper and
  lower bits followed by one AOI21 and one inverter per line.
- Both amplifiers are the self-biased "new inverter" (Wang's dissertation, "Micro Power
  Delta-Sigma Analog-to-Digital Converters based on Novel Self-Biased Inverter Amplifiers",
  section V.B): shared source degeneration driven from the output common mode, lvt cascodes
  biased by level-shifted replica stacks. The degeneration that gives -13 dB of common-mode gain
  also caps the output current, so large steps slew; amp1 is sized for 0.4 % large-step error at
  ss_cold. Its current spreads 3.1 times between tt (16.8 uA) and ss_cold (5.4 uA), both from
  the `amp1` bench on the schematic.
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
  bias line; running, they carry 1 pA at tt and 1.1 nA at ff, 125 C, 1.62 V.
- The power-on reset releases 2.0 us (ff_hot) to 5.4 us (ss_cold) after the supply ramp
  (`por` bench, schematic). The plan asked for 2 to 5 us; ss_cold is 0.4 us late and stands in
  `signoff/pending`.

## Running it

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout,
netgen, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`.

```
make         # netlists from the schematics and the layout into build/
make demo    # the modulator at the typical corner at +-half scale; prints each bitstream mean
make test    # everything above, unit tests, and signoff run on every configuration in signoff/
make sweeps  # the recorded sweeps below CI: modulator-sweep, settle-sweep, mean-mismatch,
             # startup-checks; make crossings runs the corner crossings
```

`.ci/run` installs the packages it uses, runs `make test` with an empty home folder, prints
`signoff/pending`, and then prints its wall time and the processor time of every tool it ran.
CI carries the six modulator runs of the locked rows; each takes 18 to 21 minutes of one core
with the joined extraction and KLU. The last clean-clone run of `.ci/run` ended in SIGNOFF OPEN
for `ibads.toml` (only rows listed in `signoff/pending` fail) and SIGNOFF PASS for
`int1.toml`, and took 19.3 minutes and 131.7 core-minutes, within the 30 minutes and
200 core-minutes that CI is allowed.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: amp1, amp2, vcmgen, por, tg, tgd, capbank1, trimdec, comparator, srlatch, clockgen, refsel |
| `spice/` | levels above: int1, int2, ibads |
| `benches/` | ngspice decks, and the figure script of the modulator bench |
| `layout/` | Magic scripts of the drawn cells, and the script of the layout picture |
| `signoff/` | the sign-off configurations (`ibads.toml` of kind models, `int1.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `sweeps/` | configurations of the recorded sweeps that CI does not run |
| `tests/` | unit tests of the figure script, their test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, layout picture |
