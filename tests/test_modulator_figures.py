import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modulator_figures as mf  # noqa: E402

PERIOD = 390.625e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def synthetic_run(decisions, vin=0.4, range_pin=0, ramp=10e-6, supply=1.8, current=-10e-6,
                  cm1=None, cm2=None):
    """Waveforms of a modulator run: ramp, clock, P1 2 ns behind it, and a BS that changes 5 ns
    after each rise."""
    clocks = len(decisions)
    edges_per_period = [0.0, 1e-9, PERIOD / 2, PERIOD / 2 + 1e-9]
    time = np.array([k * PERIOD + offset for k in range(clocks) for offset in edges_per_period])
    # extra points where BS moves and where the common modes are read
    extra = np.concatenate([np.arange(clocks) * PERIOD + 5e-9, np.arange(clocks) * PERIOD + 6e-9,
                            np.arange(1, clocks) * PERIOD - 2e-9,
                            np.arange(clocks) * PERIOD + 2e-9, np.arange(clocks) * PERIOD + 3e-9,
                            np.arange(clocks) * PERIOD + PERIOD / 2 - 2e-9])
    time = np.union1d(time, extra)
    vdd = np.minimum(time / ramp, 1.0) * supply
    phase = np.mod(time, PERIOD)
    clock = np.where((phase >= 1e-9) & (phase < PERIOD / 2 + 1e-9), 1.0, 0.0) * vdd
    clock = np.where(phase < 1e-9, phase / 1e-9 * vdd, clock)
    p1 = np.where((phase >= 3e-9) & (phase < PERIOD / 2 + 3e-9), 1.0, 0.0) * vdd
    p1 = np.where((phase >= 2e-9) & (phase < 3e-9), (phase - 2e-9) / 1e-9 * vdd, p1)
    index = np.clip(((time - 6e-9) // PERIOD).astype(int), 0, clocks - 1)
    bs = np.where(np.asarray(decisions)[index] > 0, vdd, 0.0)
    bs = np.where(time < 6e-9, 0.0, bs)
    columns = {
        "time": time,
        "v(par_vin)": np.full_like(time, vin),
        "v(par_range)": np.full_like(time, float(range_pin)),
        "v(par_ramp)": np.full_like(time, ramp),
        "v(vdd)": vdd,
        "v(clk)": clock,
        "v(xdut.p1)": p1,
        "v(bs)": bs,
        "v(xdut.x1p)": np.full_like(time, 0.9) if cm1 is None else cm1(time),
        "v(xdut.x1n)": np.full_like(time, 0.9) if cm1 is None else cm1(time),
        "v(xdut.x2p)": np.full_like(time, 0.9) if cm2 is None else cm2(time),
        "v(xdut.x2n)": np.full_like(time, 0.9) if cm2 is None else cm2(time),
        "i(vdd)": np.full_like(time, current),
    }
    return columns


def write(columns, path):
    names = list(mf.COLUMNS)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def tracking_decisions(clocks, value):
    """A first-order loop's +1/-1 sequence whose running mean tends to value."""
    state, out = 0.0, []
    for _ in range(clocks):
        bit = 1 if state >= 0 else -1
        state += value - bit
        out.append(bit)
    return out


# mean of the window

def test_mean_error_known_answer():
    bits = np.array([1, 1, 1, -1] * 64)            # mean 0.5
    assert mf.mean_error_pct(bits, 0.4, 0.8) == pytest.approx(0.0)
    assert mf.mean_error_pct(bits, 0.2, 0.8) == pytest.approx(25.0)
    assert mf.mean_error_pct(bits, -0.4, 0.8) == pytest.approx(100.0)


def test_mean_error_range_b_full_scale():
    bits = np.array([1, 1, 1, -1] * 64)
    assert mf.mean_error_pct(bits, 0.2, 0.4) == pytest.approx(0.0)
    assert mf.mean_error_pct(bits, 0.2, 0.8) == pytest.approx(25.0)


# mean corrected by the first integrator

def loop_run(vin, offset=0.0, clocks=340):
    """A first-order loop on s1 = X1P - X1N with a1 = b1 = 1/8 and Vref = 0.8 V.

    Decision k is made at rise k; its transfer ends 50 ns into the following low phase.
    """
    s1, decisions = [0.0], []
    for _ in range(clocks):
        bit = 1 if s1[-1] >= 0 else -1
        decisions.append(bit)
        s1.append(s1[-1] + (vin + offset) / 8 - 0.8 * bit / 8)
    columns = synthetic_run(decisions, vin=vin)
    time = columns["time"]
    changes = np.arange(clocks) * PERIOD + PERIOD / 2 + 50e-9
    state = np.array(s1)[np.searchsorted(changes, time, side="right")]
    columns["v(xdut.x1p)"] = 0.9 + state / 2
    columns["v(xdut.x1n)"] = 0.9 - state / 2
    return columns


def test_corrected_mean_known_answer_both_signs():
    bits = np.array([1, 1, 1, -1] * 64)
    assert mf.corrected_mean(bits, 0.0, 0.0) == pytest.approx(0.5)
    assert mf.corrected_mean(bits, 0.0, 0.1) == pytest.approx(0.5 + 0.1 * 8 / (0.8 * 256))
    assert mf.corrected_mean(bits, 0.1, 0.0) == pytest.approx(0.5 - 0.1 * 8 / (0.8 * 256))


@pytest.mark.parametrize("vin", [0.31, -0.37, -0.21])
def test_corrected_mean_removes_the_window_term(vin):
    result = mf.figures(loop_run(vin))
    assert abs(result["mean_error_pct"]) > 0.05          # the raw window term is there
    assert result["corrected_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_corrected_mean_reads_an_offset():
    result = mf.figures(loop_run(0.31, offset=-0.008))
    assert result["corrected_error_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_corrected_mean_with_outputs_swapped_is_wrong():
    columns = loop_run(0.31)
    columns["v(xdut.x1p)"], columns["v(xdut.x1n)"] = columns["v(xdut.x1n)"], columns["v(xdut.x1p)"]
    result = mf.figures(columns)
    assert abs(result["corrected_error_pct"]) > 0.05


# start-up

def test_toggle_after_a_long_run():
    times = np.arange(100) * 1e-6
    bits = np.array([-1] * 30 + [1, -1] * 35)
    assert mf.toggle_us(times, bits, ramp_end=10e-6) == pytest.approx(20.0)


def test_toggle_sixteen_equal_values_are_allowed():
    times = np.arange(60) * 1e-6
    bits = np.array([1, -1] * 5 + [1] * 16 + [-1, 1] * 17)
    assert mf.toggle_us(times, bits, ramp_end=0.0) == pytest.approx(0.0)
    bits = np.array([1, -1] * 5 + [1] * 17 + [-1, 1] * 16 + [-1])
    assert mf.toggle_us(times, bits, ramp_end=0.0) == pytest.approx(27.0)


def test_toggle_undecided_when_stuck_at_end():
    times = np.arange(60) * 1e-6
    bits = np.array([1, -1] * 10 + [1] * 20)
    assert mf.toggle_us(times, bits, ramp_end=0.0) is None


def test_startup_cm_picks_the_worse_integrator_in_both_orders():
    times = np.arange(200) * 1e-7
    settled = np.full(200, 0.9)
    late = 0.9 + 0.05 * np.exp(-times / 2e-6)       # 50 mV at t = 0
    early = 0.9 + 0.02 * np.exp(-times / 2e-6)
    assert mf.startup_cm_mv(times, [late, early], 0.0) == pytest.approx(50.0, rel=1e-3)
    assert mf.startup_cm_mv(times, [early, late], 0.0) == pytest.approx(50.0, rel=1e-3)
    assert mf.startup_cm_mv(times, [settled, settled], 0.0) == pytest.approx(0.0, abs=1e-9)


def test_startup_cm_counts_a_drop_as_well_as_a_rise():
    times = np.arange(200) * 1e-7
    low = 0.9 - 0.08 * (times < 1e-6)
    assert mf.startup_cm_mv(times, [low], 0.0) == pytest.approx(80.0, rel=1e-6)


# power

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-6, 101)
    supply = np.full_like(time, 1.8)
    sourcing = np.full_like(time, -10e-6)              # ngspice: current into the + node
    assert mf.mean_power_uw(time, supply, sourcing, 2e-6, 8e-6) == pytest.approx(18.0)


def test_power_window_is_respected():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.full_like(time, 1.8)
    current = np.where(time < 5e-6, -10e-6, -30e-6)
    assert mf.mean_power_uw(time, supply, current, 6e-6, 9e-6) == pytest.approx(54.0, rel=1e-3)
    with pytest.raises(mf.MeasureError):
        mf.mean_power_uw(time, supply, current, 6e-6, 11e-6)


# the whole figure set on synthetic waveforms

def test_figures_of_a_tracking_run(tmp_path):
    clocks = 340
    decisions = tracking_decisions(clocks, 0.5)
    columns = synthetic_run(decisions, vin=0.4)
    result = mf.figures(columns)
    assert abs(result["mean_error_pct"]) < 1.0
    assert result["power_uw"] == pytest.approx(18.0, rel=1e-3)
    assert result["startup_cm_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["toggle_us"] == pytest.approx(0.0, abs=1e-9)


def test_figures_read_the_decision_made_in_the_same_period():
    clocks = 340
    decisions = [1 if (k // 3) % 2 else -1 for k in range(clocks)]
    columns = synthetic_run(decisions, vin=0.0)
    start = 10e-6 + mf.STARTUP
    falls, bits = mf.window_bits(columns["time"], columns["v(clk)"], columns["v(bs)"],
                                 columns["v(vdd)"], start)
    first = int(round((falls[0] - PERIOD / 2) / PERIOD))
    assert list(bits[:12]) == decisions[first:first + 12]


def test_figures_sign_follows_the_input():
    clocks = 340
    columns = synthetic_run(tracking_decisions(clocks, -0.5), vin=-0.4)
    assert abs(mf.figures(columns)["mean_error_pct"]) < 1.0
    columns = synthetic_run(tracking_decisions(clocks, -0.5), vin=0.4)
    assert mf.figures(columns)["mean_error_pct"] == pytest.approx(-100.0, abs=1.0)


def test_figures_range_b_uses_its_full_scale():
    clocks = 340
    columns = synthetic_run(tracking_decisions(clocks, 0.5), vin=0.2, range_pin=1)
    assert abs(mf.figures(columns)["mean_error_pct"]) < 1.0


def test_figures_late_start_and_common_mode():
    clocks = 340
    decisions = [-1] * 60 + tracking_decisions(clocks - 60, 0.0)
    cm = lambda t: 0.9 + 0.12 * (t < 12e-6)       # 120 mV off until 12 us
    columns = synthetic_run(decisions, vin=0.0, cm2=cm)
    result = mf.figures(columns)
    assert result["toggle_us"] == pytest.approx(60 * PERIOD * 1e6 - 10.0 + 0.5 * PERIOD * 1e6,
                                                abs=0.01)
    assert result["startup_cm_mv"] == pytest.approx(0.0, abs=1e-6)
    cm = lambda t: 0.9 + 0.12 * (t < 35e-6)
    result = mf.figures(synthetic_run(decisions, vin=0.0, cm1=cm))
    assert result["startup_cm_mv"] == pytest.approx(120.0, rel=1e-6)


# decisions against the comparator's input

def test_wrong_decisions_known_answer_and_swapped_sign():
    x2 = np.array([0.01, -0.01, 0.0015, -0.003, 0.005])
    bits = np.array([1, 1, -1, 1, -1])
    assert mf.wrong_decisions(x2, bits) == 3
    assert mf.wrong_decisions(-x2, bits) == 1
    assert mf.wrong_decisions(x2, bits, margin=0.004) == 2


def test_wrong_decisions_needs_one_input_per_decision():
    with pytest.raises(mf.MeasureError):
        mf.wrong_decisions(np.zeros(4), np.ones(5))


def held_per_period(values):
    """A signal that takes values[k] from 10 ns before clock k's rise to 10 ns before the next."""
    def signal(time):
        index = np.clip(((time + 10e-9) // PERIOD).astype(int), 0, len(values) - 1)
        return np.asarray(values)[index]
    return signal


def test_figures_count_decisions_against_x2_at_the_p1_rise():
    clocks = 340
    decisions = tracking_decisions(clocks, 0.3)
    x2 = 0.02 * np.array(decisions, dtype=float)
    start = int(np.ceil((10e-6 + mf.STARTUP) / PERIOD)) + 1
    flipped = [start + 3, start + 40, start + 41, start + 200]
    x2[flipped] *= -1
    half = held_per_period(x2 / 2)
    columns = synthetic_run(decisions, vin=0.3)
    columns["v(xdut.x2p)"] = 0.9 + half(columns["time"])
    columns["v(xdut.x2n)"] = 0.9 - half(columns["time"])
    assert mf.figures(columns)["wrong_decisions"] == len(flipped)

    # x2 read one period late disagrees wherever the decisions change
    late = held_per_period(np.concatenate([[0.0], x2[:-1]]) / 2)
    columns["v(xdut.x2p)"] = 0.9 + late(columns["time"])
    columns["v(xdut.x2n)"] = 0.9 - late(columns["time"])
    assert mf.figures(columns)["wrong_decisions"] > 40


def test_figures_swing_at_the_phase_ends_only():
    clocks = 340
    columns = synthetic_run(tracking_decisions(clocks, 0.5), vin=0.4)
    time = columns["time"]
    phase = np.mod(time, PERIOD)
    start = 10e-6 + mf.STARTUP + 30 * PERIOD
    s1 = np.full_like(time, 0.3)
    at_p1_end = (time > start) & (time < start + PERIOD) & np.isclose(phase, PERIOD / 2 - 2e-9)
    s1[at_p1_end] = -0.45
    mid_phase = (time > start) & (np.isclose(phase, 5e-9))
    s1[mid_phase] = 0.9
    columns["v(xdut.x1p)"] = 0.9 + s1 / 2
    columns["v(xdut.x1n)"] = 0.9 - s1 / 2
    s2 = np.where(time > 10e-6 + mf.STARTUP - 5e-9, 0.12, 0.5)   # 0.5 before the window
    columns["v(xdut.x2p)"] = 0.9 + s2 / 2
    columns["v(xdut.x2n)"] = 0.9 - s2 / 2
    result = mf.figures(columns)
    assert result["x1_swing_v"] == pytest.approx(0.45)
    assert result["x2_swing_v"] == pytest.approx(0.12)


def test_too_short_a_run_fails():
    columns = synthetic_run(tracking_decisions(200, 0.5), vin=0.4)
    with pytest.raises(mf.MeasureError):
        mf.figures(columns)


def test_stuck_bitstream_gives_no_toggle_time():
    columns = synthetic_run([1] * 340, vin=0.4)
    result = mf.figures(columns)
    assert "toggle_us" not in result
    assert result["mean_error_pct"] == pytest.approx(50.0)


def test_command_omits_an_undecided_toggle_time(tmp_path):
    write(synthetic_run([1] * 340, vin=0.4), tmp_path / "modulator.dat")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "modulator_figures.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "mean_error_pct = 50" in run.stdout
    assert "toggle_us" not in run.stdout
    assert "toggle_us is not printed" in run.stderr


# files

def test_file_round_trip(tmp_path):
    columns = synthetic_run(tracking_decisions(340, 0.5), vin=0.4)
    path = tmp_path / "modulator.dat"
    write(columns, path)
    assert abs(mf.figures(mf.load(str(path)))["mean_error_pct"]) < 1.0


def test_repeated_time_keeps_the_later_row(tmp_path):
    columns = synthetic_run(tracking_decisions(340, 0.5), vin=0.4)
    names = list(mf.COLUMNS)
    data = np.column_stack([columns[name] for name in names])
    data = np.insert(data, 5, data[5], axis=0)
    data[6, names.index("v(bs)")] = 0.7
    path = tmp_path / "modulator.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    loaded = mf.load(str(path))
    assert len(loaded["time"]) == len(columns["time"])
    assert loaded["v(bs)"][5] == pytest.approx(0.7)


def test_time_running_backwards_fails(tmp_path):
    columns = synthetic_run(tracking_decisions(340, 0.5), vin=0.4)
    columns["time"] = columns["time"].copy()
    columns["time"][10] = columns["time"][8]
    path = tmp_path / "modulator.dat"
    write(columns, path)
    with pytest.raises(mf.MeasureError, match="does not increase"):
        mf.load(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(mf.MeasureError, match="no waveform file"):
        mf.load(str(tmp_path / "absent.dat"))


def test_garbled_file_fails():
    with pytest.raises(mf.MeasureError):
        mf.load(os.path.join(CASES, "modulator_garbled.dat"))


def test_missing_column_fails():
    with pytest.raises(mf.MeasureError, match="lacks columns"):
        mf.load(os.path.join(CASES, "modulator_no_bs.dat"))


def test_command_exits_non_zero_without_data(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "modulator_figures.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no waveform file" in run.stderr
    assert "mean_error_pct" not in run.stdout
