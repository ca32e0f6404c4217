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

## Results

Every figure below comes from ngspice on the schematics (xschem netlists with junction areas and estimated wire loads), through `.ci/run` (`signoff run signoff/ibads.toml`) on a clean clone, at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, input common mode 0.8 V) and ff_hot (1.98 V, 125 C, 1.2 V). Nothing is drawn or extracted yet, so no figure is from a layout. Rows marked own are the project's, from its design review. Unmet rows and parts not built yet are listed in `signoff/pending`; the sign-off verdict is therefore SIGNOFF OPEN, not PASS. Not run yet: the
model, the ratio bench, any mismatch sample, the corner crossings, and any extracted layout.

| row | limit | worst figure | where | run |
|---|---|---|---|---|
| mean_typical | -2 to 2 % FS | 0 | tt, +-0.4 V | modulator, schematic |
| mean_corners | -2 to 2 % FS | -0.78 | ff_hot, -0.4 V (0 at tt and ss_cold) | modulator, schematic |
| model_agreement | -2 to 2 % FS | not built |  | pending: model |
| amp1_dm_gain | >= 40 dB | 48.8 | ff_hot (59.0 tt, 57.9 ss_cold) | amp1, schematic |
| amp1_cm_gain | <= 0 dB | -12.6 | ff_hot | amp1, schematic |
| int1_cm_pm | >= 45 deg | 90.8 | ss_cold, worse of P1 and P2 | loop1, schematic |
| int1_dm_pm | >= 45 deg | 86.0 | ff_hot, worse of P1 and P2 | loop1, schematic |
| int2_cm_pm | >= 45 deg | 82.8 | ff_hot | loop2, schematic |
| int2_dm_pm | >= 45 deg | 88.7 | ss_cold | loop2, schematic |
| startup_cm | <= 100 mV | 10.8 | ss_cold, -0.4 V | modulator, schematic |
| startup_toggle | <= 20 us | 5.8 | ss_cold (0 at tt and ff_hot) | modulator, schematic |
| power | <= 80 uW | 51.0 | tt, +0.4 V | modulator, schematic |
| power_stretch (stretch) | <= 40 uW | 51.0 | tt | modulator, schematic: missed |
| sndr | >= 70 dB | not built |  | pending: model |
| sndr_stretch (stretch) | >= 76 dB | not built |  | pending: model |
| gain_ratio_trimmed | -0.2 to 0.2 % | not built |  | pending: ratio bench |
| gain_ratio_untrimmed (stretch) | reported | not built |  | pending: ratio bench |
| trim_step | <= 0.3 % | not built |  | pending: ratio bench |
| trim_range | >= 3.5 % | not built |  | pending: ratio bench |
| decimator_bench, decimator_reset | 0 | not built |  | pending: decimator |
| decimator_route, setup and hold slack | 0, >= 0 ns | not built |  | pending: flow |
| mean_near_full_scale (own) | -2 to 2 % FS | -1.41 | ff_hot, -0.72 V | modulator, schematic |
| mean_range_b (own) | -2 to 2 % FS | -26.6 | ss_cold, 1.2 V common mode | modulator, schematic: missed, pending |
| amp1_gain_margin (own) | >= 46 dB | 48.8 | ff_hot | amp1, schematic |
| amp1_offset (own) | +-0.8 mV | 0 | every corner | amp1, schematic |
| amp1_current (own) | <= 25 uA | 16.8 | tt | amp1, schematic |
| amp1_settling (own) | >= 5 tau | 7.3 | ss_cold | amp1, schematic |
| amp2_dm_gain (own) | >= 40 dB | 51.8 | ff_hot | amp2, schematic |
| amp2_cm_gain (own) | <= -6 dB | -13.1 | ff_hot | amp2, schematic |
| amp2_current (own) | <= 5 uA | 4.35 | tt | amp2, schematic |
| amp2_settling (own) | >= 4 tau | 6.3 | ss_cold | amp2, schematic |
| range_b_settling (own) | >= 10 tau | 26.6 | ss_cold, 0.8 V common mode | settle, schematic |
| trim_decode (own) | 0 errors | 0 | every corner | trimdec, schematic |
| clock_gap_g1 (own) | >= 1 ns | 1.28 | ff_hot | clockgen, schematic |
| clock_gap_g2 (own) | >= 1 ns | 1.20 | ff_hot | clockgen, schematic |
| comparator_sign (own) | 0 errors | 0 | every corner | comparator, schematic |
| por_release (own) | 2 to 5 us | 5.44 | ss_cold (2.04 ff_hot) | por, schematic: missed, pending |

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
- vcmgen is a replica half of amp1 with its input tied to its output; it sits 35-105 mV above the
  amplifiers' output common mode, which gives the P cascodes their headroom at ff_hot.
- The power-on reset releases 2.0 us (ff_hot) to 5.4 us (ss_cold) after the supply ramp
  (`por` bench, schematic). The plan
  asked for 2 to 5 us; ss_cold is 0.4 us late and stands in `signoff/pending`.

## Running it

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with NumPy
and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`.

```
make demo    # the modulator at the typical corner at +-half scale; prints each bitstream mean
make test    # netlists from the schematics, unit tests, and signoff run on signoff/ibads.toml
```

`.ci/run` installs the packages it uses, runs `make test` with an empty home folder, and prints
`signoff/pending`. A modulator run (130 us of transistor-level transient) takes 20-25 minutes on
one thread, and the sign-off runs 16 of them, so CI takes about an hour on 8 cores, twice its
30-minute aim.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: amp1, amp2, vcmgen, por, tg, tgd, capbank1, trimdec, comparator, srlatch, clockgen, refsel |
| `spice/` | levels above: int1, int2, ibads |
| `benches/` | ngspice decks, and the figure script of the modulator bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the figure script, and their test inputs in `tests/cases/` |
| `doc/` | design review table, design failures |
