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

RESULTS_TABLE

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
  ss_cold. Its current spreads 3.1 times between tt (16.8 uA) and ss_cold (5.4 uA).
- The common-mode refresh capacitor meets only the amplifier gates in P1, never the floating
  right plates, so floating sampling keeps the input common mode away from the amplifier bias.
- vcmgen is a replica half of amp1 with its input tied to its output; it sits 35-105 mV above the
  amplifiers' output common mode, which gives the P cascodes their headroom at ff_hot.
- The power-on reset releases 2.0 us (ff_hot) to 5.4 us (ss_cold) after the supply ramp. The plan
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

`.ci/run` installs the Python packages, runs `make test` with an empty home folder, and prints
`signoff/pending`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: amp1, amp2, vcmgen, por, tg, tgd, capbank1, trimdec, comparator, srlatch, clockgen, refsel |
| `spice/` | levels above: int1, int2, ibads |
| `benches/` | ngspice decks, and the figure script of the modulator bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the figure script, and their test inputs in `tests/cases/` |
| `doc/` | design review table, design failures |
