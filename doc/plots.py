"""Datasheet plots from a sign-off run folder (default build/signoff/ibads).

Generated files: doc/startup.png, doc/spectrum.png, doc/sndr_level.png, doc/trim_ratio.png.
Each plot reads what its bench left in the run folder and fails if it is missing.
"""
import argparse
import glob
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def only(pattern):
    paths = sorted(glob.glob(pattern))
    if not paths:
        sys.exit(f"plots: nothing matches {pattern}")
    return paths[0]


def table(path):
    """Columns of a whitespace table whose first line holds the names."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"plots: {path} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def startup(run, out):
    sys.path.insert(0, "benches")
    from modulator_figures import CM_SAMPLE_LEAD, clock_edges, load

    wave = load(only(os.path.join(run, "spec/modulator/tt_vin_-0.4/modulator.dat")))
    time, supply = wave["time"], wave["v(vdd)"]
    samples = clock_edges(time, wave["v(clk)"], supply, rising=True) - CM_SAMPLE_LEAD
    samples = samples[samples < 45e-6]

    def at(name):
        return np.interp(samples, time, wave[name])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    top.plot(time[time < 45e-6] * 1e6, supply[time < 45e-6], label="VDD")
    top.plot(samples * 1e6, (at("v(xdut.x1p)") + at("v(xdut.x1n)")) / 2, ".", ms=2, label="int1 output CM")
    top.plot(samples * 1e6, (at("v(xdut.x2p)") + at("v(xdut.x2n)")) / 2, ".", ms=2, label="int2 output CM")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(samples * 1e6, at("v(xdut.x1p)") - at("v(xdut.x1n)"), ".-", ms=2, lw=0.5, label="x1")
    bottom.plot(samples * 1e6, at("v(xdut.x2p)") - at("v(xdut.x2n)"), ".-", ms=2, lw=0.5, label="x2")
    bottom.set_ylabel("differential, V")
    bottom.set_xlabel("time, us")
    bottom.legend(fontsize=7, loc="lower right")
    top.set_title("Start-up at tt, -0.4 V (modulator bench, int1 extracted), sampled before P1",
                  fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "startup.png"), dpi=DPI)
    plt.close(fig)


def spectrum(run, out):
    data = table(only(os.path.join(run, "spec/model/tt/spectrum.txt")))
    fig, axis = plt.subplots(figsize=SIZE)
    keep = data["frequency_hz"] > 0
    axis.semilogx(data["frequency_hz"][keep], data["power_dbfs"][keep], lw=0.5)
    axis.axvline(10e3, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("power per bin, dBFS")
    axis.set_ylim(-150, 5)
    axis.set_title("Bitstream, -6 dBFS at 977 Hz, tt (model, 65536 points)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "spectrum.png"), dpi=DPI)
    plt.close(fig)


def sndr_level(run, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        data = table(only(os.path.join(run, f"spec/model/{corner}/sndr_level.txt")))
        axis.plot(data["input_dbfs"], data["sndr_db"], "o-", ms=3, label=corner)
    axis.axhline(70, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("input, dBFS (range A)")
    axis.set_ylabel("SNDR in 10 kHz, dB")
    axis.legend(fontsize=7)
    axis.set_title("SNDR against input level (model, each corner's blocks)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "sndr_level.png"), dpi=DPI)
    plt.close(fig)


def trim_ratio(run, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        logs = sorted(glob.glob(os.path.join(run, f"spec/ratio/{corner}*/command.log")))
        if not logs:
            sys.exit(f"plots: no ratio runs at {corner} in {run}")
        for number, path in enumerate(logs):
            with open(path) as handle:
                lines = [line for line in handle if line.startswith("ratio B/A by code:")]
            if len(lines) != 1:
                sys.exit(f"plots: {path} has no ratio by code")
            ratios = np.array([float(v) for v in lines[0].split(":")[1].split()])
            if len(ratios) != 32:
                sys.exit(f"plots: {path} has {len(ratios)} codes")
            axis.plot(range(32), ratios, lw=0.6, color={"tt": "C0", "ss_cold": "C1",
                      "ff_hot": "C2"}[corner], label=corner if number == 0 else None)
    axis.axhline(2.0, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain ratio B / A")
    axis.legend(fontsize=7)
    axis.set_title("Ratio against trim code, 8 samples a corner (ratio bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "trim_ratio.png"), dpi=DPI)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/ibads")
    parser.add_argument("--out", default="doc")
    parser.add_argument("plots", nargs="*", default=["startup", "spectrum", "sndr_level", "trim_ratio"])
    args = parser.parse_args()
    for name in args.plots:
        globals()[name](args.run, args.out)


if __name__ == "__main__":
    main()
