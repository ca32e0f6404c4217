import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ibads_model as im  # noqa: E402

QUIET = (np.array([1.0, 1e10]), np.array([1e-40, 1e-40]))


def amplifier(gain=1e6, tau=1e-9, slew=1e12, feedthrough=0.0, curve=None):
    vid = np.linspace(-1e-3, 1e-3, 11) if curve is None else curve[0]
    vod = vid * gain if curve is None else curve[1]
    return im.Amplifier(vid=vid, vod=vod, tau=tau, slew=slew, feedthrough=feedthrough,
                        noise_freq=QUIET[0], noise_psd=QUIET[1])


def params(gain=1e6, tau=1e-9, slew=1e12, noise=False, reference2=0.05e-12,
           reference1=0.5e-12, offset=0.0, hysteresis=0.0):
    first = im.Integrator(sampling=0.5e-12, reference=reference1, feedback=4e-12,
                          switched=1.6e-12, summing=0.3e-12, refresh=0.1e-12,
                          amplifier=amplifier(gain, tau, slew))
    second = im.Integrator(sampling=0.2e-12, reference=reference2, feedback=1e-12,
                           switched=0.27e-12, summing=0.02e-12, refresh=0.05e-12,
                           amplifier=amplifier(gain, tau, slew))
    return im.Params(first, second, im.Comparator(offset, hysteresis), 27.0, noise=noise)


# ---- QUANTIZATION NOISE OF THE IDEAL LOOP -------------------------------------------

def textbook_gap_db(loop):
    """In-band noise of a -6 dBFS run against pi^4 / (5 OSR^5) times the quantizer's noise.

    The loop equals the textbook second-order loop with u2 = 2 s2 / (a2 Vr) ahead of the
    quantizer, whose error e = y - u2 gives the noise power.
    """
    count = im.SETTLE_CLOCKS + im.FFT_POINTS
    amplitude = 0.8 * 10 ** (-6 / 20)
    bits, states = im.run(loop, im.tone(count, amplitude, start=im.SETTLE_CLOCKS), states=True)
    bits, states = bits[im.SETTLE_CLOCKS:], states[im.SETTLE_CLOCKS:]
    nominal = params()
    scaled = 2.0 * states[:, 1] / (nominal.int2.a * nominal.reference)
    error_power = np.mean((bits - scaled) ** 2)
    textbook = error_power * math.pi ** 4 / (5 * im.OSR ** 5)
    return 10 * math.log10(im.inband_noise(bits) / textbook)


def noise_matches_textbook(loop):
    return abs(textbook_gap_db(loop)) < 2.0


def sqnr_matches_design(loop):
    # 85 dB at -6 dBFS for this loop (the architecture's behavioural runs)
    return abs(im.model_sndr_db(loop) - 85.0) < 1.5


def test_ideal_loop_matches_textbook_noise():
    assert noise_matches_textbook(params())


def test_ideal_loop_sqnr():
    assert sqnr_matches_design(params())


def test_doubled_second_dac_fails_the_sqnr_check():
    # the one-bit quantizer takes up half of this fault, so the noise check alone misses it
    assert not sqnr_matches_design(params(reference2=0.1e-12))


def test_doubled_second_input_fails_the_noise_check():
    loop = params()
    faulty = replace(loop, int2=replace(loop.int2, sampling=0.4e-12))
    assert not noise_matches_textbook(faulty)
    assert not sqnr_matches_design(faulty)


def test_swapped_first_dac_sign_fails_the_noise_check():
    faulty = params(reference1=-0.5e-12)
    assert not noise_matches_textbook(faulty)


# ---- FFT ------------------------------------------------------------------------

def test_tone_amplitude_and_bin_exact():
    signal = 0.3 * np.sin(2 * np.pi * 25 * np.arange(im.FFT_POINTS) / im.FFT_POINTS + 0.7)
    power = im.power_spectrum(signal)
    assert int(np.argmax(power)) == 25
    lobe = np.sum(power[25 - im.SIGNAL_BINS:25 + im.SIGNAL_BINS + 1])
    assert math.sqrt(2 * lobe) == pytest.approx(0.3, rel=1e-9)
    assert np.sum(power[:20]) < 1e-20 and np.sum(power[30:]) < 1e-20


def test_sndr_of_tone_with_known_noise():
    rng = np.random.default_rng(3)
    n = np.arange(im.FFT_POINTS)
    noise_rms = 1e-3
    signal = (0.5 * np.sin(2 * np.pi * 25 * n / im.FFT_POINTS)
              + noise_rms * rng.standard_normal(n.size))
    # white noise: a 1/OSR share of it falls in the band
    expected = 10 * math.log10(0.125 / (noise_rms ** 2 / im.OSR))
    assert im.sndr_db(signal) == pytest.approx(expected, abs=0.3)
    assert im.sndr_db(2 * signal) == pytest.approx(expected, abs=0.3)


def test_tone_next_to_dc_is_refused():
    with pytest.raises(ValueError):
        im.sndr_db(np.ones(im.FFT_POINTS), tone_bin=5)


# ---- ONE INTEGRATOR ---------------------------------------------------------------

def test_finite_gain_first_clock():
    gain = 100.0
    loop = params(gain=gain)
    stage = im.Stage(loop.int1)
    cf, cp, csw, ccm = 4e-12, 0.3e-12, 1.6e-12, 0.1e-12
    charge = 0.1
    target = charge / (1 + (cf + cp + csw) / (gain * cf))
    expected = target * (1 + (cf + cp) / (gain * cf)) / (1 + (cf + cp + ccm) / (gain * cf))
    assert stage.clock(0.0, charge, 0.0) == pytest.approx(expected, rel=1e-6)
    assert stage.clock(0.0, -charge, 0.0) == pytest.approx(-expected, rel=1e-6)


def test_linear_settling_keeps_the_right_plates_share():
    tau = im.TRANSFER / 3
    loop = params(tau=tau)
    stage = im.Stage(loop.int1)
    shortfall = 0.1 * math.exp(-3)
    expected = 0.1 - shortfall * 1.6 / (4 + 0.3 + 1.6)
    assert stage.clock(0.0, 0.1, 0.0) == pytest.approx(expected, rel=1e-5)


def test_slewing_then_linear():
    tau, slew = 10e-9, 1e6
    # 0.1 V: slews for 90 ns, then 85 ns of linear settling from 10 mV away
    assert im.settled_fraction(0.1, tau, slew, 175e-9) == pytest.approx(
        0.1 - 0.01 * math.exp(-8.5), rel=1e-12)
    assert im.settled_fraction(-0.1, tau, slew, 175e-9) == pytest.approx(
        -(0.1 - 0.01 * math.exp(-8.5)), rel=1e-12)
    # small steps do not slew
    assert im.settled_fraction(0.005, tau, slew, 20e-9) == pytest.approx(
        0.005 * (1 - math.exp(-2)), rel=1e-12)


def test_slew_for_error_inverts_the_model():
    tau, slew, kick = 20e-9, 3e6, 0.8
    amp = amplifier(tau=tau, slew=slew, feedthrough=kick)
    error = im.transfer_error(0.4, amp) / 0.4
    assert im.slew_for_error(error, 0.4, kick, tau) == pytest.approx(slew, rel=1e-6)
    assert im.slew_for_error(error, -0.4, kick, tau) == pytest.approx(slew, rel=1e-6)
    # an error linear settling already explains gives the rate where slewing starts
    assert im.slew_for_error(0.0, 0.4, kick, tau) == pytest.approx(0.4 * 1.8 / tau)


def test_nonlinear_gain_curve_is_used():
    # gain 1000 at the centre, 100 beyond 0.2 V of output
    vid = np.array([-2.2e-3, -0.2e-3, 0.2e-3, 2.2e-3])
    vod = np.array([-0.4, -0.2, 0.2, 0.4])
    loop = params()
    soft = replace(loop.int1, amplifier=amplifier(curve=(vid, vod)))
    stage = im.Stage(soft)
    small = stage.clock(0.0, 0.1, 0.0)
    large = stage.clock(0.0, 0.3, 0.0)
    assert 1 - small / 0.1 == pytest.approx((1.6 + 0.3 + 4) / 4 / 1000 - 0.1 / 4000, rel=0.05)
    assert 1 - large / 0.3 > 3 * (1 - small / 0.1)


def test_transfer_curve_must_rise():
    loop = params()
    flat = replace(loop.int1, amplifier=amplifier(curve=(np.array([-1e-3, 0, 1e-3]),
                                                          np.array([-0.1, 0.2, 0.1]))))
    with pytest.raises(ValueError):
        im.Stage(flat)


# ---- COMPARATOR AND MEAN ------------------------------------------------------------

def test_comparator_offset_and_hysteresis_thresholds():
    # offset 10 mV, hysteresis 4 mV: rising threshold 12 mV, falling 8 mV
    for x2, last, expected in ((0.0115, -1, -1), (0.0125, -1, 1), (0.0085, 1, 1),
                               (0.0075, 1, -1), (-0.0125, 1, -1), (0.0095, 1, 1),
                               (0.0095, -1, -1)):
        assert im.decide(x2, last, 0.01, 0.002) == expected


def test_comparator_in_the_loop():
    # a positive offset beyond the second integrator's swing keeps every decision low
    bits = im.run(params(offset=10.0), np.zeros(16))
    assert np.all(bits == -1)
    bits = im.run(params(offset=-10.0), np.zeros(16))
    assert np.all(bits == 1)


def test_mean_of_ideal_loop_within_one_window_step():
    for vin in (-0.4, 0.4, 0.2, -0.7):
        error = im.model_mean_error_pct(params(), vin)
        assert abs(error) <= 100 / 128 + 1e-9


def test_mean_moves_with_a_ratio_error():
    loop = params()
    skewed = replace(loop, int1=replace(loop.int1, sampling=0.5e-12 * 1.06))
    assert im.model_mean_error_pct(skewed, 0.4) - im.model_mean_error_pct(loop, 0.4) > 1.5
    assert im.model_mean_error_pct(skewed, -0.4) - im.model_mean_error_pct(loop, -0.4) < -1.5


def test_range_b_full_scale():
    loop = params()
    assert im.model_mean_error_pct(loop, 0.2, "B") == pytest.approx(
        im.model_mean_error_pct(loop, 0.4, "A"), abs=100 / 128 + 1e-9)
    with pytest.raises(ValueError):
        im.for_range(loop, "C")


# ---- NOISE ------------------------------------------------------------------------

def test_ktc_of_first_integrator():
    loop = params()
    kt = 1.380649e-23 * 300.15
    assert im.ktc_input_rms(loop.int1, 27.0) == pytest.approx(
        math.sqrt(4 * kt * 1.7e-12) / 0.5e-12)


def test_noise_sequence_follows_its_spectrum():
    rng = np.random.default_rng(5)
    level = 1e-12
    samples = im.noise_sequence(lambda f: np.full_like(f, level), 1 << 16, rng)
    assert np.var(samples) == pytest.approx(level * im.CLOCK / 2, rel=0.03)


def test_sampled_spectrum_folds_the_wideband_part():
    freq = np.logspace(0, 10, 101)
    psd = np.where(freq < 1e8, 1e-16, 1e-16 * (1e8 / freq) ** 2)
    spectrum = im.sampled_spectrum(freq, psd)
    total = im.integrate_psd(freq, psd)
    grid = np.linspace(1.0, im.CLOCK / 2, 200001)
    assert np.trapezoid(spectrum(grid), grid) == pytest.approx(total, rel=1e-3)


def test_noise_raises_the_inband_floor():
    quiet = im.model_sndr_db(params())
    loud = params(noise=True)
    assert im.model_sndr_db(loud) < quiet - 3
    assert im.model_sndr_db(loud, seed=1) == im.model_sndr_db(loud, seed=1)
