"""IBADS loop, clock by clock, in differential volts:

    y[n]    = sign(s2[n] - Vos + h/2 y[n-1])                       comparator
    s1[n+1] = s1[n] + (Cs1 (x[n] + e1[n]) - Cr1 Vr y[n]) / Cf1     first integrator
    s2[n+1] = s2[n] + (Cs2 (s1[n] + e2[n]) - Cr2 Vr y[n]) / Cf2    second integrator

each integrator solved by the charge on its summing node. Noise is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient, so e1 and e2 are seeded
normal draws of the sampled kT/C and of the amplifier noise that `.noise` gives.
"""
import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK = 2.56e6
PERIOD = 1.0 / CLOCK
TRANSFER = 175e-9                 # P2, the transfer phase
REFERENCE = 0.8                   # REFP - REFN, V
FULL_SCALE = {"A": 0.8, "B": 0.4}
OSR = 128
BAND = 10e3
FFT_POINTS = 65536
TONE_BIN = 25                     # 976.6 Hz at 2.56 MHz
TONE_DBFS = -6.0
SETTLE_CLOCKS = 4096              # run before the FFT record
WINDOW_CLOCKS = 256

# The modulator bench reads its 256-clock window from 20 us after the 10 us supply ramp, and
# the power-on reset lets go 2 to 5.4 us after the ramp, so about 44 clocks run from the
# reset to the window. The modulator command passes the count of its own run.
LEAD_CLOCKS = 44

# Blackman-Harris, four terms
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS = 3                   # a coherent tone fills its bin and three on each side
DC_BINS = 3


# ---- PARAMETERS -------------------------------------------------------------

@dataclass
class Amplifier:
    vid: np.ndarray          # DC transfer: differential input, V, rising
    vod: np.ndarray          # differential output OUTP - OUTN, V
    tau: float               # linear settling time constant in the transfer phase, s
    slew: float              # differential output slew rate, V/s
    feedthrough: float       # output's first move against a step, as a fraction of the step
    noise_freq: np.ndarray   # Hz
    noise_psd: np.ndarray    # differential summing-node noise in the transfer phase, V^2/Hz


@dataclass
class Integrator:
    sampling: float          # input sampling capacitor per side (Cs_A, Cs2), F
    reference: float         # DAC capacitor (Cr1, Cr2), F
    feedback: float          # Cf, F
    switched: float          # every capacitance on the right-plate node, F
    summing: float           # parasitic of the summing node, F
    refresh: float           # common-mode refresh capacitor, F
    amplifier: Amplifier

    @property
    def b(self):
        return self.sampling / self.feedback

    @property
    def a(self):
        return self.reference / self.feedback


@dataclass
class Comparator:
    offset: float            # V
    hysteresis: float        # rising minus falling threshold, V


@dataclass
class Params:
    int1: Integrator
    int2: Integrator
    comparator: Comparator
    temperature: float       # C
    reference: float = REFERENCE
    range_b_gain: float = 2.0    # Cs_B / Cs_A at the nominal trim code
    noise: bool = True


def for_range(params, range_name):
    """Parameters with the sampling capacitance of the range; every right plate stays put."""
    if range_name in ("A", 0):
        return params
    if range_name in ("B", 1):
        int1 = replace(params.int1, sampling=params.int1.sampling * params.range_b_gain)
        return replace(params, int1=int1)
    raise ValueError(f"range {range_name!r} unknown")


def full_scale(range_name):
    return FULL_SCALE[{0: "A", 1: "B"}.get(range_name, range_name)]


# ---- TABLES -----------------------------------------------------------------

class Table:
    """y(x) on a uniform grid, linear between points and beyond the ends."""

    def __init__(self, x, y):
        self.x0 = float(x[0])
        self.step = float(x[1] - x[0])
        self.y = [float(v) for v in y]
        self.last = len(self.y) - 2

    def __call__(self, x):
        position = (x - self.x0) / self.step
        index = int(math.floor(position))
        if index < 0:
            index = 0
        elif index > self.last:
            index = self.last
        low = self.y[index]
        return low + (position - index) * (self.y[index + 1] - low)


def input_for_output(amplifier, grid):
    """Differential input the amplifier needs for each differential output on the grid.

    Beyond the swept range the curve goes on at the slope of its last two points.
    """
    vod, vid = np.asarray(amplifier.vod, float), np.asarray(amplifier.vid, float)
    inside = np.interp(grid, vod, vid)
    low_slope = (vid[1] - vid[0]) / (vod[1] - vod[0])
    high_slope = (vid[-1] - vid[-2]) / (vod[-1] - vod[-2])
    inside = np.where(grid < vod[0], vid[0] + (grid - vod[0]) * low_slope, inside)
    return np.where(grid > vod[-1], vid[-1] + (grid - vod[-1]) * high_slope, inside)


def check_transfer(amplifier):
    vid, vod = np.asarray(amplifier.vid, float), np.asarray(amplifier.vod, float)
    if vid.ndim != 1 or len(vid) < 3 or vid.shape != vod.shape:
        raise ValueError("transfer curve needs at least three matching points")
    if not (np.all(np.diff(vid) > 0) and np.all(np.diff(vod) > 0)):
        raise ValueError("transfer curve must rise in both input and output")


# ---- ONE INTEGRATOR -----------------------------------------------------------

def settled_fraction(step, tau, slew, time):
    """Output change reached after time, for a final change step: slewing, then linear.

    The stage slews while the linear response would ask for more than slew; from then on it
    settles with tau (Wang, "Micro Power Delta-Sigma Analog-to-Digital Converters based on
    Novel Self-Biased Inverter Amplifiers", section III, the three cases of settling).
    """
    size = abs(step)
    if size == 0.0:
        return 0.0
    if size <= slew * tau:
        return step * (1.0 - math.exp(-time / tau))
    slewing = size / slew - tau
    if slewing >= time:
        reached = slew * time
    else:
        reached = size - slew * tau * math.exp(-(time - slewing) / tau)
    return math.copysign(reached, step)


def transfer_error(step, amplifier, time=TRANSFER):
    """Output error at the end of the transfer phase for a final change step.

    The summing node's jump first throws the output against the step by feedthrough times
    the step, so the stage starts that much further from its target.
    """
    distance = step * (1.0 + amplifier.feedthrough)
    return distance - settled_fraction(distance, amplifier.tau, amplifier.slew, time)


def slew_for_error(error, step, feedthrough, tau, time=TRANSFER):
    """Slew rate with which transfer_error gives error (a fraction of step) for one step.

    Where the step's error is no more than linear settling alone gives, the stage did not
    slew and the rate returned is the one at which slewing would just start.
    """
    distance = abs(step) * (1.0 + feedthrough)
    linear = distance * math.exp(-time / tau) / abs(step)
    if error <= linear:
        return distance / tau
    low, high = 1e3, distance / tau
    for _ in range(200):
        middle = math.sqrt(low * high)
        reached = settled_fraction(distance, tau, middle, time)
        if (distance - reached) / abs(step) > error:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


class Stage:
    """An integrator solved by charge on its summing node, output s and island charge.

    With v_e = -G(s) the summing-node voltage that the amplifier needs for output s, the
    island's charge over -Cf is H(s) = s + (Cf + C) / Cf G(s), where C is what sits on the
    summing node besides Cf: the parasitic in P1 with the refresh capacitor, the parasitic and
    every right plate in P2.
    """

    GRID = np.linspace(-2.0, 2.0, 4001)

    def __init__(self, integrator):
        check_transfer(integrator.amplifier)
        amp = integrator.amplifier
        cf = integrator.feedback
        self.integrator = integrator
        self.amplifier = amp

        # the summing node is SUMP - SUMN and the output X1P - X1N = OUTN - OUTP of the cell
        grid = self.GRID
        need = -input_for_output(amp, -grid)
        hold = grid + (cf + integrator.summing) / cf * need              # P2 open, before refresh
        hold_refresh = grid + (cf + integrator.summing + integrator.refresh) / cf * need
        transfer = grid + (cf + integrator.summing + integrator.switched) / cf * need
        for curve in (hold, hold_refresh, transfer):
            if not np.all(np.diff(curve) > 0):
                raise ValueError("island charge does not rise with the output")
        self.hold = Table(grid, hold)
        self.refresh_inverse = self._inverse(grid, hold_refresh)
        self.transfer_inverse = self._inverse(grid, transfer)
        self.residue = integrator.switched / (cf + integrator.summing + integrator.switched)
        self.noise_gain = integrator.switched / cf
        self.reset_output = self.refresh_inverse(0.0)

    @staticmethod
    def _inverse(grid, curve):
        levels = np.linspace(curve[0], curve[-1], len(grid))
        return Table(levels, np.interp(levels, curve, grid))

    def clock(self, output, charge, amp_noise):
        """Output after one transfer phase and the next P1, for charge in volts over Cf."""
        target = self.transfer_inverse(self.hold(output) + charge)
        step = target - output
        shortfall = transfer_error(step, self.amplifier)
        # P2 opens: the right plates take away their charge at the summing-node voltage
        # of that instant, which holds the settling shortfall and the amplifier's noise
        island = self.hold(target) - self.residue * shortfall + self.noise_gain * amp_noise
        return self.refresh_inverse(island)


# ---- NOISE --------------------------------------------------------------------

def ktc_input_rms(integrator, temperature):
    """Sampled kT/C per clock referred to the integrator's input, differential, V.

    Both sides and both phases: the right-plate node and the refresh capacitor are sampled
    at the end of P1 and again at the end of P2, 4 kT (C_right + C_cm) / Cs^2.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    return math.sqrt(4.0 * kt * (integrator.switched + integrator.refresh)) / integrator.sampling


def sampled_spectrum(freq, psd, clock=CLOCK):
    """One-sided spectrum, V^2/Hz, of the summing-node noise sampled once a clock.

    Below half the clock it is the .noise spectrum; everything above folds down as white.
    """
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    nyquist = clock / 2
    total = integrate_psd(freq, psd)
    below = integrate_psd(freq, psd, high=nyquist)
    folded = max(total - below, 0.0) / nyquist
    return lambda f: np.interp(f, freq, psd) + folded


def integrate_psd(freq, psd, low=None, high=None):
    """Integral of a spectrum given at points, as a power law between neighbours."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if low is not None or high is not None:
        low = freq[0] if low is None else low
        high = freq[-1] if high is None else high
        inside = (freq > low) & (freq < high)
        edges = np.array([low, high])
        grid = np.concatenate([edges[:1], freq[inside], edges[1:]])
        values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
        freq, psd = grid, values
    f0, f1 = freq[:-1], freq[1:]
    p0, p1 = np.maximum(psd[:-1], 1e-300), np.maximum(psd[1:], 1e-300)
    slope = np.log(p1 / p0) / np.log(f1 / f0)
    flat = np.abs(slope + 1.0) < 1e-9
    with np.errstate(divide="ignore", invalid="ignore"):
        power = p0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)
    power = np.where(flat, p0 * f0 * np.log(f1 / f0), power)
    return float(np.sum(power))


def noise_sequence(spectrum, count, rng, clock=CLOCK):
    """count samples of a stationary sequence with one-sided spectrum(f), V^2/Hz."""
    points = 1 << max(4, int(math.ceil(math.log2(count))))
    bins = np.arange(points // 2 + 1) * clock / points
    amplitude = np.sqrt(np.maximum(spectrum(bins), 0.0) * points * clock / 4.0)
    amplitude[0] = 0.0
    amplitude[-1] = 0.0
    draws = rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins))
    return np.fft.irfft(amplitude * draws, points)[:count]


# ---- THE LOOP -----------------------------------------------------------------

def decide(x2, last, offset, half_hysteresis):
    """Comparator: the threshold sits at the offset, moved toward the last decision."""
    return 1 if x2 > offset - half_hysteresis * last else -1


def run(params, vin, seed=1, states=False):
    """Bitstream (+1/-1) for a differential input sequence in volts, from zero states.

    Zero states are those that the power-on reset leaves: Cf shorted, summing nodes at VCM,
    so both islands hold no differential charge.
    """
    vin = np.asarray(vin, float)
    count = len(vin)
    first, second = Stage(params.int1), Stage(params.int2)
    int1, int2 = params.int1, params.int2
    offset = params.comparator.offset
    half_hysteresis = 0.5 * params.comparator.hysteresis
    vref = params.reference

    rng = np.random.default_rng(seed)
    if params.noise:
        sampled1 = vin + ktc_input_rms(int1, params.temperature) * rng.standard_normal(count)
        extra2 = ktc_input_rms(int2, params.temperature) * rng.standard_normal(count)
        amp1 = noise_sequence(sampled_spectrum(int1.amplifier.noise_freq,
                                               int1.amplifier.noise_psd), count, rng)
        amp2 = noise_sequence(sampled_spectrum(int2.amplifier.noise_freq,
                                               int2.amplifier.noise_psd), count, rng)
    else:
        sampled1 = vin
        extra2 = amp1 = amp2 = np.zeros(count)
    sampled1 = sampled1.tolist()
    extra2, amp1, amp2 = extra2.tolist(), amp1.tolist(), amp2.tolist()

    b1, a1 = int1.b, int1.a * vref
    b2, a2 = int2.b, int2.a * vref
    s1, s2 = first.reset_output, second.reset_output
    last = -1                                     # the reset leaves BS low
    bits = np.empty(count, dtype=np.int8)
    trace = np.empty((count, 2)) if states else None
    for n in range(count):
        # comparator at the rise of P1, on the second integrator's output
        y = decide(s2, last, offset, half_hysteresis)
        bits[n] = y
        if states:
            trace[n] = (s1, s2)

        # P1 samples the input and s1; P1D puts the references on the DAC capacitors by y;
        # P2 transfers both integrators at once
        charge1 = b1 * sampled1[n] - a1 * y
        charge2 = b2 * (s1 + extra2[n]) - a2 * y
        s1 = first.clock(s1, charge1, amp1[n])
        s2 = second.clock(s2, charge2, amp2[n])
        last = y
    return (bits, trace) if states else bits


# ---- FIGURES ------------------------------------------------------------------

def window_mean(params, vin, range_name="A", lead_clocks=LEAD_CLOCKS, seed=1):
    """Mean of the 256 decisions that follow lead_clocks after the reset, DC input vin."""
    params = for_range(params, range_name)
    bits = run(params, np.full(lead_clocks + WINDOW_CLOCKS, float(vin)), seed=seed)
    return float(np.mean(bits[lead_clocks:]))


def model_mean_error_pct(params, vin, range_name="A", lead_clocks=LEAD_CLOCKS, seed=1):
    """The model's 256-clock mean error, 100 (mean - vin / full scale), as the transistor bench."""
    mean = window_mean(params, vin, range_name, lead_clocks, seed)
    return 100.0 * (mean - vin / full_scale(range_name))


def blackman_harris(points):
    phase = 2.0 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(signal):
    """One-sided power per bin of a windowed record: a sine of amplitude A sums to A^2 / 2."""
    signal = np.asarray(signal, float)
    window = blackman_harris(len(signal))
    spectrum = np.fft.rfft(signal * window)
    return 2.0 * np.abs(spectrum) ** 2 / (len(signal) * np.sum(window ** 2))


def band_edge_bin(points=FFT_POINTS, clock=CLOCK, band=BAND):
    return int(math.floor(band * points / clock))


def sndr_db(bits, tone_bin=TONE_BIN, band_bin=None):
    """SNDR over the band of a record whose tone sits exactly on tone_bin."""
    power = power_spectrum(bits)
    band_bin = band_edge_bin(len(bits)) if band_bin is None else band_bin
    if tone_bin - SIGNAL_BINS <= DC_BINS or tone_bin + SIGNAL_BINS > band_bin:
        raise ValueError(f"tone bin {tone_bin} too close to DC or the band edge")
    signal = np.sum(power[tone_bin - SIGNAL_BINS:tone_bin + SIGNAL_BINS + 1])
    noise = (np.sum(power[DC_BINS + 1:tone_bin - SIGNAL_BINS])
             + np.sum(power[tone_bin + SIGNAL_BINS + 1:band_bin + 1]))
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10.0 * math.log10(signal / noise)


def inband_noise(bits, tone_bin=TONE_BIN, band_bin=None):
    """Noise power over the band, the DC and tone bins replaced by the mean of the others."""
    power = power_spectrum(bits)
    band_bin = band_edge_bin(len(bits)) if band_bin is None else band_bin
    keep = np.ones(band_bin + 1, dtype=bool)
    keep[:DC_BINS + 1] = False
    if tone_bin is not None:
        keep[tone_bin - SIGNAL_BINS:tone_bin + SIGNAL_BINS + 1] = False
    return float(np.mean(power[:band_bin + 1][keep]) * band_bin)


def tone(count, amplitude, tone_bin=TONE_BIN, points=FFT_POINTS, start=0):
    """Sine on tone_bin of a points-long record; sample start is the record's first."""
    n = np.arange(count) - start
    return amplitude * np.sin(2.0 * np.pi * tone_bin * n / points)


def sine_bitstream(params, seed=1, tone_bin=TONE_BIN, dbfs=TONE_DBFS, points=FFT_POINTS):
    """The last points decisions of a run with a range A tone on tone_bin."""
    amplitude = FULL_SCALE["A"] * 10.0 ** (dbfs / 20.0)
    count = SETTLE_CLOCKS + points
    bits = run(params, tone(count, amplitude, tone_bin, points, start=SETTLE_CLOCKS), seed=seed)
    return bits[SETTLE_CLOCKS:]


def model_sndr_db(params, seed=1):
    return sndr_db(sine_bitstream(params, seed))
