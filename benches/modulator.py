#!/usr/bin/env python3
"""Modulator bench: the transistor run of benches/modulator.sp, its figures, and the model's
256-clock mean over the same window from its own block simulations at the corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# the project root ahead of benches/, where model.py would hide the model package
sys.path[0:1] = [str(ROOT), str(BENCHES)]

import modulator_figures as figures_script  # noqa: E402
import numpy as np  # noqa: E402

from model import blocks  # noqa: E402
from model import fits  # noqa: E402
from model import ibads_model as im  # noqa: E402
from model.fits import BlockError  # noqa: E402

CELL_INCLUDES = ("spice/int1.spice",)        # a cell: its netlist comes from signoff
STANDARD = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST", "RES",
            "CAP", "HBT", "VCM"}
RESET = "v(xdut.rst)"
PERIOD = 390.625e-9         # as in benches/modulator.sp, whose clock starts to rise at t = 0
LAG_RAMP = "0.5u"           # the short run that measures P1's lag
LAG_STOP = "2u"
LAG_CLOCKS = 3              # last P1 rises, their median taken
# The lag run's 0.1 ns step reads a fast P1 edge to about +-0.07 ns (ff_hot read 3.30 +- 0.07 ns
# over four clocks); the decision window's 0.4 ns lead and 1.1 ns tail take that up, so only a
# spread beyond two steps means that P1 was not yet periodic.
LAG_SPREAD = 0.2e-9


def run_parameters(environ=os.environ):
    """Parameters that signoff sets for this run beyond the corner's own (vin, rangeb, ...)."""
    return {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items()
            if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in STANDARD}


def modulator_deck(corner, parameters):
    """benches/modulator.sp with the corner's header and cells, the run's parameters and RST."""
    lines = (BENCHES / "modulator.sp").read_text().splitlines()
    out = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    placed = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = words[1].replace("$ROOT/", "")
            if path in CELL_INCLUDES:
                continue
            line = f".include {ROOT / path}"
        elif words and words[0].lower() == ".param":
            for name, value in parameters.items():
                line, count = re.subn(rf"(\b{name}\s*=\s*)[^\s]+", rf"\g<1>{value}", line,
                                      flags=re.IGNORECASE)
                if count:
                    placed.add(name)
        elif words and words[0].lower() in (".save", "wrdata"):
            line = f"{line} {RESET}"
        out.append(line)
    extra = [f".param {name}={value}" for name, value in parameters.items()
             if name not in placed]
    return "\n".join(out[:3] + extra + out[3:]) + "\n"


def lag_deck(corner, parameters):
    """The modulator deck cut to a few clocks after a short ramp, writing CLK and P1 only."""
    deck = modulator_deck(corner, {**parameters, "ramp": LAG_RAMP})
    out = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            line = f"tran 0.1n {LAG_STOP} 0 1n"
        elif words and words[0].lower() == "wrdata":
            line = "wrdata p1lag.dat v(vdd) v(clk) v(xdut.p1)"
        out.append(line)
    return "\n".join(out) + "\n"


def p1_lag(time, clock, p1, supply):
    """Time from the start of CLK's rise (a multiple of the period) to P1 at 10 % of VDD."""
    p1_rises = figures_script.clock_edges(time, p1, supply, rising=True,
                                          fraction=figures_script.P1_START)
    clock_rises = figures_script.clock_edges(time, clock, supply, rising=True,
                                             fraction=figures_script.P1_START)
    if len(p1_rises) < LAG_CLOCKS or len(clock_rises) < LAG_CLOCKS:
        raise BlockError(f"{len(p1_rises)} P1 rises and {len(clock_rises)} CLK rises in the "
                         f"lag run, {LAG_CLOCKS} needed")
    p1_rises = p1_rises[-LAG_CLOCKS:]
    starts = np.floor(p1_rises / PERIOD) * PERIOD
    clock_index = np.searchsorted(clock_rises, p1_rises) - 1
    if np.any(clock_index < 0) or np.any(clock_rises[clock_index] < starts):
        raise BlockError("a P1 rise does not follow a CLK rise in the same period")
    lags = p1_rises - starts
    if np.ptp(lags) > LAG_SPREAD or not 0.5e-9 < np.median(lags) < 20e-9:
        raise BlockError(f"P1 lags of {np.round(lags * 1e9, 3)} ns")
    return float(np.median(lags))


def measure_p1_lag(corner, parameters):
    deck = corner.folder / "p1lag.sp"
    deck.write_text(lag_deck(corner, parameters))
    log = corner.folder / "p1lag.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    blocks.check_log("p1lag", log.read_text(), result.returncode)
    columns = fits.read_columns(str(corner.folder / "p1lag.dat"),
                                       ["time", "v(vdd)", "v(clk)", "v(xdut.p1)"])
    return p1_lag(columns["time"], columns["v(clk)"], columns["v(xdut.p1)"], columns["v(vdd)"])


def lead_clocks(columns, window_start):
    """Decisions read between the reset's release and the window's first."""
    time, supply, clock = columns["time"], columns["v(vdd)"], columns["v(clk)"]
    reset = columns[RESET]
    high = reset > supply / 2
    if not np.any(high):
        raise BlockError("the reset never rises")
    released = np.nonzero(high)[0][-1]
    if released + 1 >= len(time) or time[released + 1] >= window_start:
        raise BlockError("the reset does not let go before the window")
    falls = figures_script.clock_edges(time, clock, supply, rising=False)
    return int(np.count_nonzero((falls > time[released]) & (falls < window_start)))


def transistor_figures(corner):
    columns = figures_script.load(str(corner.folder / "modulator.dat"))
    if RESET not in columns:
        raise BlockError(f"modulator.dat lacks {RESET}")
    result = figures_script.figures(columns)
    ramp_end = figures_script.constant(columns, "v(par_ramp)")
    window, _ = figures_script.window_bits(columns["time"], columns["v(clk)"], columns["v(bs)"],
                                           columns["v(vdd)"], ramp_end + figures_script.STARTUP)
    vin = figures_script.constant(columns, "v(par_vin)")
    range_pin = int(round(figures_script.constant(columns, "v(par_range)")))
    return result, lead_clocks(columns, window[0]), vin, range_pin


def main():
    try:
        corner = blocks.Corner.from_environment()
        parameters = run_parameters()
        lag = measure_p1_lag(corner, parameters)
        deck = corner.folder / "modulator.sp"
        deck.write_text(modulator_deck(corner, {**parameters, "p1lag": f"{lag * 1e9:.4f}n"}))
        log = corner.folder / "modulator.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        blocks.check_log("modulator", log.read_text(), result.returncode)
        transistors, lead, vin, range_pin = transistor_figures(corner)

        params, block_figures = blocks.simulate_blocks(corner)
        model_error = im.model_mean_error_pct(params, vin, range_pin, lead_clocks=lead)
    except (BlockError, figures_script.MeasureError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    for name, value in transistors.items():
        print(f"{name} = {value:.6g}")
    print(f"lead_clocks = {lead}")
    print(f"p1_lag_ns = {lag * 1e9:.6g}")
    print(f"model_mean_error_pct = {model_error:.6g}")
    print(f"model_error_pct = {model_error - transistors['mean_error_pct']:.6g}")
    if "toggle_us" not in transistors:
        print("modulator: the bitstream still holds one value at the end of the run, "
              "so toggle_us is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
