#!/usr/bin/env python3
"""Model bench: block simulations at the corner, then the model's SNDR at -6 dBFS, range A."""
import os
import resource
import sys

# the project root in place of benches/, where this file would hide the model package
sys.path[0] = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from model import blocks  # noqa: E402
from model import ibads_model as im  # noqa: E402
from model.fits import BlockError  # noqa: E402

LEVELS = (-60, -40, -20, -10, -6, -3, -1)   # dBFS, for SNDR against input level


def main():
    try:
        corner = blocks.Corner.from_environment()
        params, figures = blocks.simulate_blocks(corner)
    except (BlockError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulated = children.ru_utime + children.ru_stime

    try:
        bits = im.sine_bitstream(params)
        sndr = im.sndr_db(bits)
        quiet = im.sndr_db(im.sine_bitstream(blocks.without_noise(params)))
        levels = [(level, im.sndr_db(im.sine_bitstream(params, dbfs=level))) for level in LEVELS]
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # for the datasheet's plots: the -6 dBFS spectrum (a full-scale sine is 0 dBFS) and
    # SNDR against input level
    power = im.power_spectrum(bits)
    frequency = np.arange(len(power)) * im.CLOCK / len(bits)
    np.savetxt(os.path.join(corner.folder, "spectrum.txt"),
               np.column_stack([frequency, 10 * np.log10(power / 0.5 + 1e-30)]),
               header="frequency_hz power_dbfs", comments="", fmt="%.6g")
    np.savetxt(os.path.join(corner.folder, "sndr_level.txt"), np.array(levels),
               header="input_dbfs sndr_db", comments="", fmt="%.6g")

    print(f"sndr_db = {sndr:.6g}")
    print(f"sndr_noiseless_db = {quiet:.6g}")
    print(f"inband_noise_uv = {1e6 * im.FULL_SCALE['A'] * im.inband_noise(bits) ** 0.5:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"block_simulation_cpu_s = {simulated:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
