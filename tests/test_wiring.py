import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "wiring_int1.spice")


def ff(table):
    return {label: value * 1e15 for label, value in table.items()}


def test_figures_of_the_hand_written_netlist():
    got = ff(wiring.figures(wiring.read(CASE)))
    expected = {
        "SUMP outside Cf": 10 + 3 + 1,
        "SUMN outside Cf": 12 + 3,
        "X1P outside Cf": 30 + 2,
        "X1N outside Cf": 40 + 2,
        "SUM-X1 beside Cf, P": 20,
        "SUM-X1 beside Cf, N": 25,
        "RPP": 50 + 4 + 5,
        "RPN": 60 + 4,
        "CRLP": 7,
        "CRLN": 9,
        "SUMP-SUMN": 3,
        "RPP-RPN": 4,
        "X1P-X1N": 2,
        "P2": 5 + 1 + 100,
        "P2B": 100,
        "P1B": 1.5,
        "phase lines, sum": 106 + 100 + 2 + 1.5 + 0.5 + 3 + 4 + 4 + 6 + 6 + 8 + 8,
        "phase lines to RP, SUM, X1, REF": 5 + 1 + 0.5,
    }
    for label, value in expected.items():
        assert got[label] == pytest.approx(value, abs=1e-9), label


def test_command_prints_the_table():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wiring.py"), CASE],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = {line[:34].strip(): line[34:].split()[0] for line in run.stdout.splitlines()}
    assert lines["SUMP outside Cf"] == "14.0"
    assert lines["RPN"] == "64.0"


def test_missing_file_fails(tmp_path):
    assert wiring.main(["wiring.py", str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("change", [
    ("C5 X1P VSS 30f", "C5 X1P VSS 30x"),                  # garbled value
    ("C5 X1P VSS 30f", "C5 X1P VSS"),                      # value missing
    ("X1 SUMN P2 rn1", "X1 SUMN P1 rn1"),                  # no P2 switch on SUMN
    ("X3 REFP DP cn1", "X3 REFP DP cp1"),                  # both DAC plates one net
    (".ends", ""),                                         # truncated
    ("C17 P1 VSS 2f", "R1 P1 VSS 2k"),                     # not a capacitance-only netlist
])
def test_garbled_netlists_fail(tmp_path, change):
    old, new = change
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(wiring.WiringError):
        wiring.figures(wiring.read(str(path)))
    assert wiring.main(["wiring.py", str(path)]) == 1
