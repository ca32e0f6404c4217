"""The decimator bench: stimulus and expected words from reference.py, the self-checking bench
and the reset test in Icarus. Prints failures and unknown_outputs; exits non-zero when a
simulation fails or a log cannot be read.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import reference  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "decimator.sv")
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")
BENCH_NAMES = ("clocks", "expected", "compared", "mismatched", "missing", "extra", "failures")
RESET_NAMES = ("samples", "unknown_outputs")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Integer figures printed as 'name = N'; each name exactly once, else BenchError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("log lacks " + ", ".join(missing))
    return found


def bench_failures(text, clocks, words):
    """failures from the bench's log, checked against the stimulus that was written."""
    fig = read_figures(text, BENCH_NAMES)
    if fig["clocks"] != clocks or fig["expected"] != words:
        raise BenchError(f"bench read {fig['clocks']} clocks and {fig['expected']} words, "
                         f"{clocks} and {words} were written")
    if fig["failures"] != fig["mismatched"] + fig["missing"] + fig["extra"]:
        raise BenchError("failures is not the sum of its parts")
    if fig["compared"] + fig["missing"] != words:
        raise BenchError(f"{fig['compared']} words compared and {fig['missing']} missing "
                         f"of {words}")
    return fig["failures"]


def reset_unknowns(text, least_samples):
    fig = read_figures(text, RESET_NAMES)
    if fig["samples"] < least_samples:
        raise BenchError(f"reset test read {fig['samples']} output bits, "
                         f"at least {least_samples} expected")
    return fig["unknown_outputs"]


def simulate(sources, folder, name, plusargs=()):
    """Compiles and runs one bench in Icarus; returns its log."""
    binary = os.path.join(folder, name + ".vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog {name}: {compile_run.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True,
                         timeout=300)
    log = sim.stdout + sim.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(compile_run.stderr + log)
    if sim.returncode != 0:
        raise BenchError(f"vvp {name} exited {sim.returncode}: {log[-500:]}")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise BenchError("no folder: set SIGNOFF_DIR or give one")
    os.makedirs(folder, exist_ok=True)
    vectors = os.path.join(folder, "vectors.txt")
    expected = os.path.join(folder, "expected.txt")
    clocks, words = reference.write_vectors(vectors, expected)
    log = simulate([os.path.join(HERE, "decimator_tb.sv"), RTL], folder, "decimator_tb",
                   [f"+vectors={vectors}", f"+expected={expected}"])
    failures = bench_failures(log, clocks, words)
    log = simulate([os.path.join(HERE, "reset_tb.sv"), RTL], folder, "reset_tb")
    # 17 output bits, read twice a clock over 200 clocks
    unknowns = reset_unknowns(log, 17 * 400)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"decimator bench: {error}", file=sys.stderr)
        sys.exit(1)
