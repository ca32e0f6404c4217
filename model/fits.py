"""Fits of block-simulation waveforms: DC transfer, step settling, noise, printed figures."""
import math
import os
import re

import numpy as np


class BlockError(Exception):
    """A block simulation failed, or its output is missing or garbled."""


# ---- NGSPICE OUTPUT ---------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(text, names):
    """Values of `name = number` lines; every name must appear, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise BlockError(f"{match.group(1)} is not finite: {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no figure for {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BlockError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"unreadable data file {path}: {error}")
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockError(f"{path} lacks columns {missing}")
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise BlockError(f"{path} has {data.shape[0]} rows of {data.shape[1]} values "
                         f"for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds values that are not numbers")
    return {name: data[:, header.index(name)] for name in names}


# ---- DC TRANSFER ---------------------------------------------------------------

def transfer_figures(vid, vod, swing=0.4):
    """Small-signal gain at the zero crossing, offset, and the secant gain over +-swing.

    vid and vod are differential input and output of an open-loop sweep; the output must
    rise through zero and reach +-swing.
    """
    vid, vod = np.asarray(vid, float), np.asarray(vod, float)
    if len(vid) < 5 or vid.shape != vod.shape:
        raise BlockError("transfer curve too short")
    if not np.all(np.diff(vid) > 0):
        raise BlockError("transfer sweep input does not rise")
    if not np.all(np.diff(vod) > 0):
        raise BlockError("transfer curve does not rise monotonically")
    if not (vod[0] < 0 < vod[-1]):
        raise BlockError("transfer curve does not cross zero")
    offset = float(np.interp(0.0, vod, vid))
    # cubic through the points nearest the crossing, its slope at the crossing
    nearest = np.sort(np.argsort(np.abs(vid - offset))[:7])
    cubic = np.polyfit(vid[nearest] - offset, vod[nearest], 3)
    slope = cubic[2]
    if slope <= 0:
        raise BlockError("transfer curve has no positive slope at its crossing")
    figures = {"gain_db": 20.0 * math.log10(slope), "offset": offset}
    if vod[0] <= -swing and vod[-1] >= swing:
        low, high = np.interp([-swing, swing], vod, vid)
        figures["secant_gain_db"] = 20.0 * math.log10(2.0 * swing / (high - low))
    return figures


# ---- STEP SETTLING ---------------------------------------------------------------

def time_constant(time, signal, start, low=0.02, high=0.5):
    """Settling time constant of a step response that begins at start.

    Fitted to ln|final - v| while the remaining error falls from high to low of the step, past
    the capacitive kick at the edge and above the last digits of the solution.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before = signal[time <= start]
    if len(before) == 0:
        raise BlockError("no point before the step")
    initial, final = before[-1], signal[-1]
    step = final - initial
    if step == 0:
        raise BlockError("the step response does not move")
    remaining = (final - signal) / step
    after = time > start
    # from the last time the error is above high; the kick at the edge is left out
    above = np.nonzero(after & (remaining > high))[0]
    if len(above) == 0:
        raise BlockError("the step response starts inside the fitting range")
    first = above[-1] + 1
    span = np.arange(first, len(time))
    span = span[remaining[span] > low]
    if len(span) < 4:
        raise BlockError("too few points to fit the time constant")
    logarithm = np.log(remaining[span])
    slope, intercept = np.polyfit(time[span], logarithm, 1)
    if slope >= 0:
        raise BlockError("the step response does not settle")
    # an exponential is a straight line here; a ramp or a ringing tail is not
    if np.max(np.abs(logarithm - (slope * time[span] + intercept))) > 0.15:
        raise BlockError("the step response is not exponential over the fitting range")
    return -1.0 / slope


def feedthrough(time, signal, start, window=20e-9):
    """Largest move against the step within window after it, as a fraction of the step."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before = signal[time <= start]
    if len(before) == 0:
        raise BlockError("no point before the step")
    initial, final = before[-1], signal[-1]
    if final == initial:
        raise BlockError("the step response does not move")
    early = (time > start) & (time <= start + window)
    if not np.any(early):
        raise BlockError("no point in the feedthrough window")
    against = (initial - signal[early]) / (final - initial)
    return max(0.0, float(np.max(against)))


def settling_error(time, signal, start, duration):
    """Error at start + duration, as a fraction of the final step."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    initial = float(np.interp(start, time, signal))
    final = signal[-1]
    reached = float(np.interp(start + duration, time, signal))
    return (final - reached) / (final - initial)


# ---- NOISE --------------------------------------------------------------------

def noise_spectrum(freq, density):
    """Checked spectrum in V^2/Hz from ngspice's onoise_spectrum in V/sqrt(Hz)."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if len(freq) < 10 or not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise BlockError("noise spectrum has no rising frequency axis")
    if np.any(density <= 0):
        raise BlockError("noise spectrum holds values that are not positive")
    return freq, density ** 2
