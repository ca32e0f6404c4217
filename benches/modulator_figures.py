#!/usr/bin/env python3
"""Figures of the modulator bench, from the waveforms that benches/modulator.sp writes.

Run by the sign-off command after each run of the deck; reads $SIGNOFF_DIR/modulator.dat and
prints one `name = number` line per figure. Exits non-zero when the data is missing or garbled.
"""
import os
import sys

import numpy as np

STARTUP = 20e-6          # from the end of the supply ramp to the measured window
WINDOW_CLOCKS = 256
LONGEST_RUN = 16         # clocks one bitstream value may hold once started
FULL_SCALE = {0: 0.8, 1: 0.4}   # differential input full scale by range pin
CM_SAMPLE_LEAD = 2e-9    # integrator outputs read this long before P1 starts
CF1_OVER_CR1 = 8.0       # 1 / a1
REFERENCE = 0.8          # REFP - REFN, differential
DECISION_MARGIN = 2e-3   # |x2| beyond which a decision against its sign counts as wrong
P1_START = 0.1           # x2 is read as P1 passes this fraction of VDD, before the kickback

COLUMNS = ("time", "v(par_vin)", "v(par_range)", "v(par_ramp)", "v(vdd)", "v(clk)",
           "v(xdut.p1)", "v(bs)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
           "i(vdd)")


class MeasureError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable waveform file {path}: {error}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} values "
                           f"for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if header[0] != "time" or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    # Steps shorter than the printed precision repeat a time; the later row is kept.
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(header)}


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(time, clock, supply, rising, fraction=0.5):
    """Clock edges at a fraction of the supply (half by default), once the supply is within
    10 % of its final value."""
    final = supply[-1]
    edges = crossings(time, clock - fraction * supply, 0.0, rising)
    settled = time[np.argmax(supply > 0.9 * final)] if np.any(supply > 0.9 * final) else np.inf
    return edges[edges >= settled]


def bitstream(time, bs, supply, sample_times):
    """+1/-1 decisions read at the given times; BS is 1 above half the supply."""
    level = np.interp(sample_times, time, bs)
    half = np.interp(sample_times, time, supply) / 2
    return np.where(level > half, 1, -1)


def window_bits(time, clock, bs, supply, start):
    """The 256 decisions read at the falling clock edges from start on (mid-period)."""
    falls = clock_edges(time, clock, supply, rising=False)
    falls = falls[falls >= start]
    if len(falls) < WINDOW_CLOCKS:
        raise MeasureError(f"only {len(falls)} clock periods after {start * 1e6:.1f} us, "
                           f"{WINDOW_CLOCKS} needed")
    return falls[:WINDOW_CLOCKS], bitstream(time, bs, supply, falls[:WINDOW_CLOCKS])


def mean_error_pct(bits, vin, full_scale):
    """Bitstream mean minus the ideal vin / full scale, in percent of full scale."""
    return 100.0 * (np.mean(bits) - vin / full_scale)


def corrected_mean(bits, s1_start, s1_end):
    """Bitstream mean plus the first integrator's change over the window, in decisions.

    Over N clocks the loop gives s1_end - s1_start = b1 N vin - a1 Vref sum(y), so adding
    (s1_end - s1_start) / (a1 Vref N) to the mean removes the window's quantization and leaves
    b1 vin / (a1 Vref). s1 is X1P - X1N, read before the first and after the last transfer.
    """
    return float(np.mean(bits)) + (s1_end - s1_start) * CF1_OVER_CR1 / (REFERENCE * len(bits))


def transfer_bounds(rises, window):
    """Rising edges just before the window's first decision and just after its last one."""
    before = rises[rises < window[0]]
    after = rises[rises > window[-1]]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no clock edge around the window to read the first integrator")
    return before[-1], after[0]


def wrong_decisions(x2_at_decision, bits, margin=DECISION_MARGIN):
    """Decisions against the sign of x2 where |x2| exceeds margin.

    x2_at_decision[k] is X2P - X2N as the comparator's clock (P1) starts to rise for decision k.
    """
    x2 = np.asarray(x2_at_decision, dtype=float)
    bits = np.asarray(bits)
    if x2.shape != bits.shape:
        raise MeasureError(f"{len(x2)} comparator inputs for {len(bits)} decisions")
    wrong = (np.abs(x2) > margin) & (np.sign(x2) != bits)
    return int(np.count_nonzero(wrong))


def decision_inputs(p1_rises, falls, time, x2):
    """x2 at the P1 rise that starts each decision read at the given clock falls."""
    index = np.searchsorted(p1_rises, falls) - 1
    if np.any(index < 0):
        raise MeasureError("a decision has no P1 rise before it")
    starts = p1_rises[index]
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("two decisions share one P1 rise")
    return np.interp(starts, time, x2)


def largest_swing(times, time, signal):
    """Largest magnitude of signal at the given times."""
    if len(times) == 0:
        raise MeasureError("no phase end to read a swing at")
    return float(np.max(np.abs(np.interp(times, time, signal))))


def toggle_us(sample_times, bits, ramp_end):
    """Time after the ramp from which no value holds for more than LONGEST_RUN samples.

    Returns None when the last sample still belongs to a run that is too long, which means
    that the bitstream had not started by the end of the run.
    """
    start_of_run = 0
    last_long_end = None
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start_of_run]:
            if index - start_of_run > LONGEST_RUN:
                last_long_end = index
            start_of_run = index
    if last_long_end is None:
        begin = sample_times[0]
    elif last_long_end >= len(bits):
        return None
    else:
        begin = sample_times[last_long_end]
    return max(0.0, begin - ramp_end) * 1e6


def startup_cm_mv(sample_times, common_modes, start):
    """Largest distance of any integrator's output common mode from its final value, from start.

    common_modes is a list of arrays sampled at sample_times; the final value is the mean of
    the last 16 samples.
    """
    worst = 0.0
    after = sample_times >= start
    if np.count_nonzero(after) < 2 * LONGEST_RUN:
        raise MeasureError("too few samples after the start-up time")
    for common_mode in common_modes:
        final = np.mean(common_mode[-LONGEST_RUN:])
        worst = max(worst, float(np.max(np.abs(common_mode[after] - final))))
    return worst * 1e3


def mean_power_uw(time, supply, current, begin, end):
    """Mean power delivered by the supply source between begin and end."""
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError("power window outside the simulated time")
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    power = -np.interp(grid, time, supply) * np.interp(grid, time, current)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return energy / (end - begin) * 1e6


def constant(columns, name):
    values = columns[name]
    if np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise MeasureError(f"run parameter {name} is not constant")
    return float(values[0])


def figures(columns):
    time, supply, clock = columns["time"], columns["v(vdd)"], columns["v(clk)"]
    vin = constant(columns, "v(par_vin)")
    range_pin = int(round(constant(columns, "v(par_range)")))
    ramp_end = constant(columns, "v(par_ramp)")
    if range_pin not in FULL_SCALE:
        raise MeasureError(f"range {range_pin} unknown")
    start = ramp_end + STARTUP

    window, bits = window_bits(time, clock, columns["v(bs)"], supply, start)
    period = float(np.median(np.diff(window)))
    end = window[-1] + period / 2

    every_fall = clock_edges(time, clock, supply, rising=False)
    every_fall = every_fall[every_fall <= end]
    all_bits = bitstream(time, columns["v(bs)"], supply, every_fall)

    every_rise = clock_edges(time, clock, supply, rising=True)
    first_rise, last_rise = transfer_bounds(every_rise, window)
    s1 = columns["v(xdut.x1p)"] - columns["v(xdut.x1n)"]
    s1_start, s1_end = np.interp([first_rise - CM_SAMPLE_LEAD, last_rise - CM_SAMPLE_LEAD], time, s1)
    mean_corrected = corrected_mean(bits, s1_start, s1_end)

    p1_rises = clock_edges(time, columns["v(xdut.p1)"], supply, rising=True, fraction=P1_START)
    s2 = columns["v(xdut.x2p)"] - columns["v(xdut.x2n)"]
    wrong = wrong_decisions(decision_inputs(p1_rises, window, time, s2), bits)

    # integrator outputs at the end of each phase: P2 ends at a rise, P1 at a fall
    phase_ends = np.concatenate([window, every_rise[(every_rise > window[0]) & (every_rise <= end)]])
    phase_ends = phase_ends - CM_SAMPLE_LEAD

    rises = every_rise[every_rise <= end] - CM_SAMPLE_LEAD
    common_modes = []
    for first, second in (("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)")):
        common_modes.append(np.interp(rises, time, (columns[first] + columns[second]) / 2))

    result = {
        "mean_error_pct": mean_error_pct(bits, vin, FULL_SCALE[range_pin]),
        "bitstream_mean": float(np.mean(bits)),
        "corrected_error_pct": mean_error_pct(mean_corrected, vin, FULL_SCALE[range_pin]),
        "startup_cm_mv": startup_cm_mv(rises, common_modes, start),
        "power_uw": mean_power_uw(time, supply, columns["i(vdd)"], window[0] - period / 2, end),
        "wrong_decisions": wrong,
        "x1_swing_v": largest_swing(phase_ends, time, s1),
        "x2_swing_v": largest_swing(phase_ends, time, s2),
    }
    # Near full scale a steady run of more than 16 equal values is normal, so an undecided
    # start-up leaves toggle_us out, which fails any row that needs it, and keeps the rest.
    toggle = toggle_us(every_fall, all_bits, ramp_end)
    if toggle is not None:
        result["toggle_us"] = toggle
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modulator_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(load(os.path.join(folder, "modulator.dat")))
    except MeasureError as error:
        print(f"modulator_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "toggle_us" not in result:
        print("modulator_figures: the bitstream still holds one value at the end of the run, "
              "so toggle_us is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
