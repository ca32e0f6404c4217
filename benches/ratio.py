#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the project root ahead of benches/, whose model.py would hide the model package
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import int1_plates  # noqa: E402
from model.trim import CODES, MID_CODE, TARGET_RATIO, TrimOutOfReach, choose_code  # noqa: E402

INSTANCE = "xdut"
REFERENCE = 0.8          # REFP - REFN, differential
CF1_OVER_CR1 = 8.0       # nominal 1 / a1, for the window correction as in the modulator bench
B2 = 1 / 5
A2 = 1 / 20
LEVELS = {"A": (-0.4, 0.4), "B": (-0.2, 0.2)}   # half of each range's full scale
SETTLE_CLOCKS = 64
WINDOW_CLOCKS = 256


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# READOUT

def write_deck(directory, header, netlist, ports):
    """A deck that lists every capacitor of int1 with the sample's mismatch.

    No analysis is run: the MIM subcircuits draw their AGAUSS when the netlist is expanded,
    and `show` reads the values that every later analysis would use.
    """
    deck = os.path.join(directory, "ratio.sp")
    with open(deck, "w") as handle:
        handle.write("ratio: capacitances of the extracted first integrator\n")
        handle.write(f".include {header}\n")
        handle.write(f".include {netlist}\n")
        handle.write(f"{INSTANCE} " + " ".join(ports) + " int1\n")
        handle.write(".control\nset num_threads=1\n")
        handle.write("show c : capacitance > capacitances.txt\nquit\n.endc\n.end\n")
    return deck


def run_ngspice(deck, directory):
    log = os.path.join(directory, "ratio.log")
    result = os.path.join(directory, "capacitances.txt")
    if os.path.exists(result):
        os.remove(result)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        errors = [line.strip() for line in handle if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed (exit {status}): {errors[:3]}; see {log}")
    if not os.path.isfile(result):
        raise BenchError(f"ngspice wrote no {result}")
    return result


# LOOP

def loop_means(b1, a1, levels):
    """Corrected 256-clock bitstream means of the ideal second-order loop at DC levels.

    The first integrator's change over the window, divided by the nominal a1 (1/8) times
    Vref N as in the modulator bench, is added to each mean, which leaves b1 vin / (a1 Vref)
    without the window's quantization (to a few ppm when a1 is off nominal). This function
    stands in for the full loop model and takes the same coefficients.
    """
    means = []
    for vin in levels:
        s1 = s2 = 0.0
        total = 0
        start = None
        for clock in range(SETTLE_CLOCKS + WINDOW_CLOCKS):
            if clock == SETTLE_CLOCKS:
                start = s1
            y = 1 if s2 >= 0 else -1
            if clock >= SETTLE_CLOCKS:
                total += y
            s1, s2 = s1 + b1 * vin - a1 * REFERENCE * y, s2 + B2 * s1 - A2 * REFERENCE * y
        means.append(total / WINDOW_CLOCKS
                     + (s1 - start) * CF1_OVER_CR1 / (REFERENCE * WINDOW_CLOCKS))
    return means


# FIGURES

def capacitance_b(caps, code):
    return caps["cs_a"] + caps["cs_x"] + sum(caps["units"][:code])


def trim_figures(caps, means=loop_means):
    """Code, ratios and figures from the effective capacitances of one sample."""
    a1 = caps["cr"] / caps["cf"]
    range_a = (LEVELS["A"], means(caps["cs_a"] / caps["cf"], a1, LEVELS["A"]))
    range_b = {code: (LEVELS["B"], means(capacitance_b(caps, code) / caps["cf"], a1,
                                         LEVELS["B"]))
               for code in CODES}
    try:
        result = choose_code(range_a, range_b)
        code, ratios, in_reach = result.code, result.ratios, 1
    except TrimOutOfReach as miss:
        code, ratios, in_reach = miss.nearest_code, miss.ratios, 0
    steps = [ratios[k + 1] / ratios[k] - 1 for k in range(len(CODES) - 1)]
    if min(steps) <= 0:
        raise BenchError(f"the ratio does not rise with the code: steps {steps}")
    mid = ratios[MID_CODE]
    return {
        "trim_code": code,
        "trim_in_reach": in_reach,
        "trimmed_error_pct": 100 * (ratios[code] / TARGET_RATIO - 1),
        "untrimmed_error_pct": 100 * (mid / TARGET_RATIO - 1),
        "trim_step_pct": 100 * max(steps),
        "trim_range_pct": 100 * min(ratios[max(CODES)] / mid - 1, 1 - ratios[min(CODES)] / mid),
        "ratio_trimmed": ratios[code],
        "csb_csa_error_pct": 100 * (capacitance_b(caps, MID_CODE) / caps["cs_a"]
                                    / TARGET_RATIO - 1),
    }, ratios


def main():
    directory = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    netlist = int1_plates.read_int1(netlist_path)
    deck = write_deck(directory, header, netlist_path, netlist.ports)
    values = int1_plates.read_show(run_ngspice(deck, directory))
    caps = int1_plates.effective_capacitances(netlist, values, INSTANCE)
    figures, ratios = trim_figures(caps)

    # The MIM model and the extracted wires carry no supply or temperature term, so the code
    # chosen on this readout is the one chosen at 1.8 V and 27 C on the same process and draw.
    print(f"ratio at {os.environ.get('SIGNOFF_CORNER', '?')}, seed "
          f"{os.environ.get('SIGNOFF_SEED') or 'none'}")
    print("ratio B/A by code: " + " ".join(f"{ratios[c]:.6f}" for c in CODES))
    print("step in % by code: " + " ".join(f"{100 * (ratios[c + 1] / ratios[c] - 1):.4f}"
                                          for c in CODES[:-1]))
    if not figures["trim_in_reach"]:
        print(f"ratio {TARGET_RATIO} lies outside the trim's reach; nearest code "
              f"{figures['trim_code']}")
    for name in ("trim_code", "trim_in_reach", "trimmed_error_pct", "untrimmed_error_pct",
                 "trim_step_pct", "trim_range_pct", "ratio_trimmed", "csb_csa_error_pct"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"cs_a_ff = {caps['cs_a'] * 1e15:.6g}")
    print(f"cs_x_ff = {caps['cs_x'] * 1e15:.6g}")
    print(f"cr1_ff = {caps['cr'] * 1e15:.6g}")
    print(f"cf1_ff = {caps['cf'] * 1e15:.6g}")
    print(f"trim_unit_min_ff = {min(caps['units']) * 1e15:.6g}")
    print(f"trim_unit_max_ff = {max(caps['units']) * 1e15:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, int1_plates.NetlistError, ValueError, OSError) as error:
        print(f"ratio: {error}", file=sys.stderr)
        sys.exit(1)
