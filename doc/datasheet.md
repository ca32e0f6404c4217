# IBADS datasheet

IBADS is a second-order switched-capacitor delta-sigma modulator for the bridge and thermocouple
channel of an automotive sensor interface on SKY130. It converts a differential input over a
10 kHz band at a 2.56 MHz clock (OSR 128) into a one-bit bitstream, and a sinc-cubed decimator
turns that bitstream into 16-bit words at 80 kS/s. Both integrators use self-biased, fully
differential inverter amplifiers with lvt devices; floating sampling lets the input common mode
sit anywhere from 0.6 to 1.2 V. A pin selects range A (+-0.8 V) or range B (+-0.4 V), and a
5-bit trim sets the ratio between the two ranges to 2.

## Pins

### Modulator (`ibads`)

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | differential input, common mode 0.6 to 1.2 V |
| REFP, REFN | analog input | references, 1.3 V and 0.5 V (0.8 V differential) |
| CLK | digital input | 2.56 MHz, high for the sampling phase |
| RANGE | digital input | 0 selects range A (+-0.8 V), 1 range B (+-0.4 V) |
| TRIM4 ... TRIM0 | digital input | range B trim code, 16 nominal |
| BS | digital output | bitstream, 1 for a positive decision |

### Decimator (`decimator`)

| pin | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 2.56 MHz clock; BS is sampled on its rising edge |
| rst | input | 1 | asynchronous reset, active high; release in step with clk |
| bs | input | 1 | modulator bitstream, 1 = +1, 0 = -1 |
| dout | output | 16 | two's complement word, 80 kS/s, -32768 to 32767 (+32768 clamps to 32767) |
| valid | output | 1 | high for the one clock in 32 that follows each new dout |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| input common mode | 0.6 | 0.9 | 1.2 | V |
| clock frequency | | 2.56 | | MHz |
| reference REFP - REFN | | 0.8 | | V |
| source impedance, each input | | 1 | | kohm |

Sign-off corners: tt (1.8 V, 27 C, 0.9 V common mode), ss_cold (ss devices, high resistance and
capacitance, 1.62 V, -40 C, 1.2 V) and ff_hot (ff devices, low resistance and capacitance,
1.98 V, 125 C, 0.6 V).

## Characteristics

Every figure below comes from one clean-clone run of `.ci/run` (commit 42bfc87; sign-off of `signoff/ibads.toml`
and `signoff/int1.toml`). "Extracted" means the first integrator and amp1 are simulated from
the capacitance-only extraction of their layout, the rest of the circuit from its schematics;
"model" means the Python model with block parameters simulated at the same corner; noise in the
model is an estimate from `.noise` and sampled kT/C, not a transient noise simulation. Worst is
the worst value over the corners and inputs that the row covers.

| figure | limit | worst | where | source, bench |
|---|---|---|---|---|
| bitstream mean at +-half scale, range A, 256 clocks | within +-2 % FS | -0.78 % FS (+0.78 at ss_cold, -0.4 V; 0 in the other four runs) | tt, +0.4 V | extracted, modulator |
| model mean minus transistor mean, same 256 clocks | within +-2 % FS | 0.78 % FS (0 in the other five runs) | ss_cold, +0.4 V | model and extracted, modulator |
| SNDR, -6 dBFS, 10 kHz band, range A, one noise seed | >= 70 dB | 75.5 dB (76.7 tt, 78.7 ss_cold) | ff_hot | model, model |
| SNDR, stretch | >= 76 dB | 75.5 dB: missed | ff_hot | model, model |
| power at 1.8 V, 27 C | <= 80 uW | 61.8 uW | tt, +0.4 V | extracted, modulator |
| power, stretch | <= 40 uW | 61.8 uW: missed | tt | extracted, modulator |
| power at each corner, reported | | 24.9 / 61.8 / 134.6 uW | ss_cold / tt / ff_hot, worse input | extracted, modulator |
| start-up: integrator output common modes 20 us after a 10 us ramp | within 100 mV of final | 10.9 mV | ss_cold, -0.4 V | extracted, modulator |
| start-up: bitstream toggles (no run over 16 clocks) after the ramp | <= 20 us | 0 us | every run | extracted, modulator |
| amp1 differential DC gain | >= 40 dB | 51.0 dB | ff_hot | extracted, amp1 |
| amp1 common-mode DC gain | <= 0 dB | -11.8 dB | ff_hot | extracted, amp1 |
| int1 common-mode / differential phase margin | >= 45 deg | 89.4 / 83.7 deg | ss_cold / ss_cold | extracted amp1, int1 wiring from its extraction, loop1 |
| int2 common-mode / differential phase margin | >= 45 deg | 83.1 / 88.7 deg | ff_hot / ss_cold | schematic, loop2 |
| range ratio B / A against 2 after trim, 8 mismatch samples | within +-0.2 % | 0.064 % | tt, sample 4 | extracted capacitors and loop, ratio |
| range ratio against 2 before trim (code 16), reported | | -0.26 to +0.92 % | all corners | extracted capacitors and loop, ratio |
| trim step, largest between adjacent codes, 8 samples | <= 0.3 % | 0.284 % | tt | extracted capacitors, ratio |
| trim reach, smaller of above and below code 16, 8 samples | >= 3.5 % | 4.01 % | tt | extracted capacitors, ratio |
| decimator: wrong or missing words against its reference | 0 | 0 | | RTL in Icarus, decimator |
| decimator: unknown outputs after reset | 0 | 0 | | RTL in Icarus, decimator |
| decimator: violations after detailed route | 0 | 0 | | OpenROAD flow, sky130hd, flow |
| decimator: setup / hold slack, slow and fast corners, 5 % derate | >= 0 ns | 306.3 / 0.224 ns | | OpenROAD flow, flow |

Figures of the project's own design review, from the same run:

| figure | limit | worst | where | source, bench |
|---|---|---|---|---|
| 256-clock mean corrected by int1's change over the window | within +-1 % FS | 0.128 % FS | ss_cold, -0.4 V | extracted, modulator |
| decisions against x2's sign beyond 2 mV, 256 clocks | 0 | 0 | every run | extracted, modulator |
| first integrator output x1 at the phase ends, largest magnitude | <= 0.4 V | 0.246 V | tt, -0.4 V | extracted, modulator |
| second integrator output x2 at the phase ends, largest magnitude | <= 0.4 V | 0.067 V | ss_cold, +0.4 V | extracted, modulator |
| VCM shift between input common modes of 0.6 and 1.2 V, range B | within +-10 mV | 0.07 mV | ff_hot | extracted, vcmshift |
| int1 offset per clock, referred to the input | within +-0.3 % FS | 0.047 % FS | ss_cold | extracted, int1_ratio |
| Cs_A / Cr1 against 1, 3 sigma of 8 samples | within +-0.2 % | -0.119 % | tt | extracted, int1_ratio |
| Cs_B / Cs_A at code 16 against 2, reported | | -0.26 to +0.91 % | all corners | extracted capacitors, ratio |
| amp1 systematic offset, mean of 200 samples | within +-0.8 mV | -0.27 mV | tt | extracted, amp1_vos |
| amp1 random offset, sigma of 200 samples, reported | | 2.26 mV | tt | extracted, amp1_vos |
| amp1 supply current | <= 25 uA | 19.9 uA | tt | extracted, amp1 |
| amp1 settling in the 175 ns transfer phase | >= 5 tau | 8.2 tau | ss_cold | extracted, amp1 |
| amp2 gain, common-mode gain, current, settling | >= 40 dB, <= -6 dB, <= 5 uA, >= 4 tau | 51.8 dB, -13.1 dB, 4.35 uA, 6.3 tau | worst corner each | schematic, amp2 |
| comparator offset, sigma of 8 samples | <= 10 mV | 4.3 mV | tt | schematic, comparator_offset |
| comparator hysteresis, every sample | within +-10 mV | 4.1 mV | tt | schematic, comparator_offset |
| range B left-plate settling, 0.8 V common mode | >= 10 tau | 25.5 tau | ss_cold | schematic, settle |
| range B left-plate static floor, 1.2 V common mode | <= 100 ppm | 1.85 ppm | ff_hot | schematic, settle |
| clock non-overlap gaps g1 / g2 | >= 1 ns | 1.33 / 1.30 ns | ff_hot | schematic clockgen loaded by extracted int1, clockgen |
| floating short open before the input gates | >= 1 ns | 1.52 ns | ff_hot | as above |
| transfer phase width | >= 175 ns | 185.0 ns | ss_cold | as above |
| clock generator and reference selector power, reported | | 14.2 uW | tt | as above |
| VCM 20 us after a 10 us ramp, vcmgen alone | >= 0.6 V | 0.763 V | ss_cold | schematic, vcmgen_start |
| VCM back within 20 mV after every summing node was held at a rail through the ramp | <= 12 us | 11.1 us | ss_cold, from 0 V | schematic, vcmgen_preset |
| reset held after the end of a 10 us supply ramp | 2 to 5 us | 2.41 to 4.32 us | ff_hot to ss_cold | schematic, por |
| supply at the reset's release on a 1 ms ramp | >= 1.0 V | 1.04 V | ff_hot | schematic, por |

Both stretch rows are missed. `make crossings` (not in CI) meets amp1's gain over its swing at
ff, 1.62 V, 125 C: 47.3 dB against the own 46 dB margin. Listed in `signoff/pending`: supply
ramps near 100 us, on which the reset can release before the ramp ends, and the recorded sweeps
not yet run on this revision. The ratio bench reads capacitances and does not see the input
common mode or incomplete settling. The SNDR is one noise seed of the model.

## Plots

All from the same sign-off run, drawn by `doc/plots.py` (`make datasheet-plots`).

![output spectrum](spectrum.png)

![SNDR against input level](sndr_level.png)

![ratio against trim code](trim_ratio.png)

![start-up](startup.png)

![first integrator layout](int1_layout.png)
