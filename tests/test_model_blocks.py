import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, fits  # noqa: E402
from model import ibads_model as im  # noqa: E402
from model.fits import BlockError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- FITS ON KNOWN WAVEFORMS -------------------------------------------------------

def step_response(tau, step=0.01, kick=0.0, start=20e-9, stop=420e-9):
    time = np.linspace(0, stop, 4001)
    after = np.clip(time - start, 0, None)
    value = step - step * (1 + kick) * np.exp(-after / tau)
    return time, np.where(time <= start, 0.0, value)


def test_time_constant_of_an_exponential():
    for tau in (7e-9, 36e-9):
        time, signal = step_response(tau)
        assert fits.time_constant(time, signal, 20e-9) == pytest.approx(tau, rel=1e-3)
        assert fits.time_constant(time, -signal, 20e-9) == pytest.approx(tau, rel=1e-3)


def test_time_constant_past_the_kick():
    time, signal = step_response(15e-9, kick=1.1)
    assert fits.time_constant(time, signal, 20e-9) == pytest.approx(15e-9, rel=1e-3)
    assert fits.feedthrough(time, signal, 20e-9) == pytest.approx(1.1, rel=1e-2)
    assert fits.feedthrough(time, -signal, 20e-9) == pytest.approx(1.1, rel=1e-2)


def test_feedthrough_of_a_plain_step_is_zero():
    time, signal = step_response(15e-9)
    assert fits.feedthrough(time, signal, 20e-9) == 0.0


def test_time_constant_needs_a_settling_step():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(BlockError):
        fits.time_constant(time, np.zeros_like(time), 20e-9)
    ramp = np.where(time > 20e-9, (time - 20e-9) * 1e6, 0.0)
    with pytest.raises(BlockError):
        fits.time_constant(time, ramp, 20e-9)


def test_gain_of_a_tanh_curve():
    vid = np.linspace(-6e-3, 6e-3, 121)
    for gain, offset in ((800.0, 0.0), (250.0, 1e-3)):
        vod = 0.9 * np.tanh(gain * (vid - offset) / 0.9)
        figures = fits.transfer_figures(vid, vod)
        assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
        assert figures["offset"] == pytest.approx(offset, abs=1e-6)
        low, high = 0.9 * np.arctanh(np.array([-0.4, 0.4]) / 0.9) / gain
        secant = 20 * math.log10(0.8 / (high - low))
        if "secant_gain_db" in figures:
            assert figures["secant_gain_db"] == pytest.approx(secant, abs=0.05)


def test_transfer_curve_checks():
    vid = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(BlockError):
        fits.transfer_figures(vid, 0.5 + 100 * vid)        # never crosses zero
    with pytest.raises(BlockError):
        fits.transfer_figures(vid, -100 * vid)             # falls
    with pytest.raises(BlockError):
        fits.transfer_figures(vid[:3], 100 * vid[:3])


def test_settling_error():
    time, signal = step_response(35e-9)
    assert fits.settling_error(time, signal, 20e-9, 175e-9) == pytest.approx(
        math.exp(-5), rel=1e-3)


def test_integrated_noise_of_flat_and_flicker_spectra():
    freq = np.logspace(0, 10, 101)
    assert im.integrate_psd(freq, np.full(101, 4e-16)) == pytest.approx(4e-16 * (1e10 - 1))
    assert im.integrate_psd(freq, 1e-12 / freq) == pytest.approx(1e-12 * math.log(1e10))
    assert im.integrate_psd(freq, 1e-12 / freq, 10, 1e4) == pytest.approx(
        1e-12 * math.log(1e3), rel=1e-9)


def test_noise_spectrum_checks():
    freq = np.logspace(0, 10, 101)
    density = np.full(101, 1e-8)
    assert np.allclose(fits.noise_spectrum(freq, density)[1], 1e-16)
    with pytest.raises(BlockError):
        fits.noise_spectrum(freq[::-1], density)
    with pytest.raises(BlockError):
        fits.noise_spectrum(freq, np.where(freq > 1e5, 0.0, density))


# ---- NGSPICE OUTPUT ----------------------------------------------------------------

def test_printed_figures():
    text = (CASES / "model_pass.log").read_text()
    assert fits.printed_figures(text, ["c0_ff", "c1_ff"]) == {"c0_ff": 50.2002, "c1_ff": 3.11}
    with pytest.raises(BlockError):
        fits.printed_figures(text, ["c0_ff", "c2_ff"])


def test_garbled_figure_raises():
    with pytest.raises(BlockError):
        fits.printed_figures((CASES / "model_garbled.log").read_text(), ["c0_ff", "c1_ff"])


def test_error_in_the_log_raises():
    blocks.check_log("pass", (CASES / "model_pass.log").read_text())
    with pytest.raises(BlockError):
        blocks.check_log("error", (CASES / "model_error.log").read_text())
    with pytest.raises(BlockError):
        blocks.check_log("empty", "")
    with pytest.raises(BlockError):
        blocks.check_log("exit", (CASES / "model_pass.log").read_text(), returncode=1)


def test_garbled_or_missing_data_raises():
    with pytest.raises(BlockError):
        fits.read_columns(CASES / "model_tran_garbled.dat", ["time", "small", "large"])
    with pytest.raises(BlockError):
        fits.read_columns(CASES / "model_tran_short.dat", ["time", "small", "large"])
    with pytest.raises(BlockError):
        fits.read_columns(CASES / "no_such_file.dat", ["time"])


def test_corner_needs_its_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(BlockError):
        blocks.Corner.from_environment(environ)           # no netlist file
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert blocks.Corner.from_environment(environ).vdd == 1.8
    del environ["SIGNOFF_TEMP"]
    with pytest.raises(BlockError):
        blocks.Corner.from_environment(environ)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failing_deck_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    corner = blocks.Corner("tt", tmp_path, header, cells, 1.8, 27.0)
    with pytest.raises(BlockError):
        blocks.run_deck(corner, "broken", "X1 a 0 no_such_cell\n.control\nop\n.endc")
    with pytest.raises(BlockError):
        blocks.measure_capacitors(corner, [(4.86, 4.86)])   # the MIM model is missing


# ---- NETLISTS ----------------------------------------------------------------------

def test_spice_numbers():
    assert blocks.spice_number("20f") == pytest.approx(20e-15)
    assert blocks.spice_number("0.22019p") == pytest.approx(0.22019e-12)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("4.86") == 4.86
    with pytest.raises(BlockError):
        blocks.spice_number("abc")


def test_integrator_read_from_a_netlist():
    text = (CASES / "model_integrator.spice").read_text()
    for side in blocks.read_integrator(text, "int1"):
        assert side.feedback == [(4.86, 4.86)] * 4
        assert side.sampling == [(4.86, 4.86)]
        assert side.reference == [(4.86, 4.86)] * 2
        assert side.other == [(1.0, 1.0)]
        assert side.refresh == [(4.86, 4.86)]
        assert side.feedback_wiring == pytest.approx(10e-15)
        assert side.sampling_wiring == pytest.approx(1.5e-15)
        assert side.reference_wiring == 0
        assert side.summing_wiring == pytest.approx(30e-15)
        assert side.right_wiring == pytest.approx(30e-15)
        assert side.output_wiring == pytest.approx(0.1e-12)


def test_unequal_sides_raise():
    text = (CASES / "model_integrator.spice").read_text()
    text = text.replace("xcrn1 RN CRN", "xcrn1 RN LN")
    with pytest.raises(BlockError):
        blocks.read_integrator(text, "int1")


def test_second_integrator_of_the_schematic():
    sides = blocks.read_integrator((ROOT / "spice" / "int2.spice").read_text(), "int2")
    side = sides[0]
    assert len(side.sampling) == 4 and len(side.reference) == 1 and len(side.feedback) == 20
    assert side.other == [] and len(side.refresh) == 1
    capacitance = {(4.86, 4.86): 50e-15}
    integrator = blocks.integrator_parameters(sides, capacitance, None)
    assert integrator.b == pytest.approx(1 / 5)
    assert integrator.a == pytest.approx(1 / 20)


def dac_polarity(text):
    sides = blocks.read_integrator(text, "int1")
    capacitance = {(4.86, 4.86): 50e-15, (1.0, 1.0): 3e-15}
    return blocks.integrator_parameters(sides, capacitance, None).a


def test_dac_polarity_from_the_netlist():
    text = (CASES / "model_integrator.spice").read_text()
    nominal = dac_polarity(text)
    assert nominal == pytest.approx((100e-15 + 0.0) / (200e-15 + 10e-15))
    # P side reversed: the differential reference charge cancels
    one = text.replace("X10 a_2# DP REFN", "X10 a_2# DP REFP")
    assert dac_polarity(one) == pytest.approx(0.0, abs=1e-12)
    # both sides on the other decision line: the integrator feeds back the wrong way
    both = one.replace("xdpn CRN REFP DP DPB", "xdpn CRN REFN DP DPB")
    assert dac_polarity(both) == pytest.approx(-nominal)
    # a DAC capacitor that D = 1 puts on both references is an error
    short = text.replace("X11 a_3# P2 VCM", "X11 a_2# DPB REFP")
    with pytest.raises(BlockError):
        blocks.read_integrator(short, "int1")


def test_missing_subcircuit_raises():
    with pytest.raises(BlockError):
        blocks.read_integrator((ROOT / "spice" / "int2.spice").read_text(), "int1")
