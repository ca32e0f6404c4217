import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import merge  # noqa: E402

MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def finger(name, drain, source, ad, as_, gate="G", width=1, length=0.15):
    return (f"{name} {drain} {gate} {source} VSS {MODEL} ad={ad} pd={2 * ad} as={as_} "
            f"ps={2 * as_} w={width} l={length}\n")


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


def test_parallel_fingers_join_with_mean_areas():
    # the second finger is drawn with drain and source swapped
    lines = [".subckt cell A B G VSS\n", finger("X0", "A", "B", 0.3, 0.1),
             finger("X1", "B", "A", 0.5, 0.2), ".ends\n"]
    out = merge(lines)
    assert len(out) == 3
    nets, params = fields(out[1])
    assert nets[:5] == ["X0", "A", "G", "B", "VSS"]
    assert float(params["ad"]) == pytest.approx(0.25)
    assert float(params["as"]) == pytest.approx(0.3)
    assert float(params["pd"]) == pytest.approx(0.5)
    assert params["m"] == "2" and params["mult"] == "2"


def test_fingers_that_differ_stay_apart():
    lines = [finger("X0", "A", "B", 0.3, 0.3), finger("X1", "B", "C", 0.3, 0.3),
             finger("X2", "A", "B", 0.3, 0.3, gate="H"), finger("X3", "A", "B", 0.3, 0.3, width=2)]
    out = merge(lines)
    assert len(out) == 4
    assert all("m=" not in line for line in out)


def test_other_lines_pass_unchanged():
    lines = ["C0 A B 1.5f\n", "X9 A B sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86\n"]
    assert merge(lines) == lines


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge([f"X0 A G B VSS {MODEL} ad=0.3 pd w=1 l=0.15 as=0.3 ps=0.6\n"])


def test_missing_area_fails():
    with pytest.raises(ValueError):
        merge([f"X0 A G B VSS {MODEL} w=1 l=0.15\n"])


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A B\nC0 A B 1f\n.ends\n")
    script = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
    result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")])
    assert result.returncode != 0
