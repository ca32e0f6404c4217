import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
# the project root ahead of benches/, whose model.py would hide the model package
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]
import int1_plates as plates  # noqa: E402
import ratio  # noqa: E402

CASES = os.path.join(HERE, "cases")
CASE_NETLIST = os.path.join(CASES, "ratio_int1.spice")
FF = 1e-15
BIG, SMALL = 50 * FF, 2.5 * FF


def case_values(path=CASE_NETLIST):
    """ngspice's names and values for the case netlist: 50 fF and 2.5 fF MIM units, wires as
    written."""
    netlist = plates.read_int1(path)
    values = {}
    with open(path) as handle:
        wires = {line.split()[0].lower(): float(line.split()[3].rstrip("f")) * FF
                 for line in handle if re.match(r"C\d", line)}
    for capacitor in netlist.capacitors:
        name = plates.ngspice_name(capacitor, "xdut")
        if capacitor["kind"] == "mim":
            values[name] = BIG if capacitor["size"] == plates.BIG else SMALL
        else:
            values[name] = wires[capacitor["name"]]
    return netlist, values


def edited(tmp_path, old, new, count=1):
    with open(CASE_NETLIST) as handle:
        text = handle.read()
    assert text.count(old) >= count
    path = tmp_path / "int1.spice"
    path.write_text(text.replace(old, new, count))
    return str(path)


def caps_of(cs_a=500 * FF, cs_x=None, units=None, cr=500 * FF, cf=4000 * FF):
    units = [2.5 * FF] * 31 if units is None else units
    cs_x = cs_a - sum(units[:16]) if cs_x is None else cs_x
    return {"cs_a": cs_a, "cs_x": cs_x, "units": units, "cr": cr, "cf": cf}


# LOOP

def test_corrected_means_of_range_a_at_half_scale():
    means = ratio.loop_means(1 / 8, 1 / 8, (-0.4, 0.4))
    assert means == pytest.approx([-0.5, 0.5], abs=1e-12)


def test_corrected_means_carry_the_gain_and_sign():
    # 0.25 * 0.123 / (0.125 * 0.8): not a multiple of 2 / 256, so the correction must act
    means = ratio.loop_means(1 / 4, 1 / 8, (0.123, -0.15))
    assert means == pytest.approx([0.3075, -0.375], abs=1e-12)


def test_nominal_correction_leaves_little_when_a1_is_off():
    a1 = 1.002 / 8
    means = ratio.loop_means(1 / 8, a1, (0.31,))
    assert means[0] == pytest.approx(0.31 / 8 / (a1 * 0.8), abs=2e-5)


# FIGURES

def test_ideal_bank_trims_at_the_mid_code():
    figures, ratios = ratio.trim_figures(caps_of())
    assert figures["trim_code"] == 16
    assert figures["trim_in_reach"] == 1
    assert figures["trimmed_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["untrimmed_error_pct"] == pytest.approx(0, abs=1e-9)
    # the first step is the largest: one unit against 1000 - 16 units
    assert figures["trim_step_pct"] == pytest.approx(100 * 2.5 / 960, rel=1e-9)
    # above the mid code 15 units, below it 16
    assert figures["trim_range_pct"] == pytest.approx(100 * 15 * 2.5 / 1000, rel=1e-9)
    assert ratios[31] == pytest.approx(1 + (500 - 40 + 77.5) / 500)


def test_capacitance_ratio_at_the_mid_code():
    # Cs_B = 496 + 464 + 16 x 2.5 = 1000 fF against Cs_A = 496 fF: +0.806 %; then -0.794 %
    figures, _ = ratio.trim_figures(caps_of(cs_a=496 * FF, cs_x=464 * FF))
    assert figures["csb_csa_error_pct"] == pytest.approx(0.80645, abs=1e-4)
    figures, _ = ratio.trim_figures(caps_of(cs_a=504 * FF, cs_x=456 * FF))
    assert figures["csb_csa_error_pct"] == pytest.approx(-0.79365, abs=1e-4)


def test_larger_cs_x_moves_the_code_down():
    # Cs_X 4 fF over: code 16 reads +0.4 %, 15 +0.15 %, 14 -0.1 %
    figures, _ = ratio.trim_figures(caps_of(cs_x=464 * FF))
    assert figures["untrimmed_error_pct"] == pytest.approx(0.4)
    assert figures["trim_code"] == 14
    assert figures["trimmed_error_pct"] == pytest.approx(-0.1)


@pytest.mark.parametrize("position", [2, 28])
def test_largest_step_is_found_wherever_it_is(position):
    units = [2.5 * FF] * 31
    units[position] = 3.2 * FF
    caps = caps_of(units=units, cs_x=460 * FF)
    figures, _ = ratio.trim_figures(caps)
    below = 500 + 460 + 2.5 * position
    assert figures["trim_step_pct"] == pytest.approx(100 * 3.2 / below, rel=1e-9)


def test_smaller_reach_below_is_taken():
    units = [2.5 * FF] * 16 + [3.0 * FF] * 15
    figures, ratios = ratio.trim_figures(caps_of(units=units, cs_x=460 * FF))
    assert figures["trim_range_pct"] == pytest.approx(100 * 40 / 1000, rel=1e-9)


def test_smaller_reach_above_is_taken():
    units = [3.0 * FF] * 16 + [2.5 * FF] * 15
    figures, _ = ratio.trim_figures(caps_of(units=units, cs_x=452 * FF))
    assert figures["trim_range_pct"] == pytest.approx(100 * 37.5 / 1000, rel=1e-9)


def test_code_reads_the_loop_and_not_the_capacitors_directly():
    seen = []

    def exact(b1, a1, levels):
        seen.append((b1, a1))
        return [b1 * v / (a1 * 0.8) for v in levels]

    caps = caps_of(cs_x=464 * FF, cr=510 * FF, cf=4100 * FF)
    figures, _ = ratio.trim_figures(caps, means=exact)
    assert figures["trim_code"] == 14
    assert seen[0] == (pytest.approx(500 / 4100), pytest.approx(510 / 4100))
    assert len(seen) == 33


def test_ratio_out_of_reach_is_flagged_at_the_nearest_end():
    figures, _ = ratio.trim_figures(caps_of(cs_x=300 * FF))
    assert figures["trim_in_reach"] == 0
    assert figures["trim_code"] == 31
    assert figures["trimmed_error_pct"] == pytest.approx(100 * ((800 + 77.5) / 1000 - 1))


def test_a_unit_without_capacitance_fails():
    units = [2.5 * FF] * 31
    units[9] = 0.0
    with pytest.raises(ratio.BenchError):
        ratio.trim_figures(caps_of(units=units))


# PLATES OF THE EXTRACTION

def test_plate_nets_are_found_by_their_switches():
    found = plates.plate_nets(plates.read_int1(CASE_NETLIST))
    assert found["P"]["right"] == "a_100_1#"
    assert found["N"]["cs_a"] == "a_200_2#"
    assert found["P"]["cs_x"] == "a_100_3#"
    assert found["N"]["units"][4] == "a_400_5#"
    assert found["P"]["cr"] == "a_100_4#"
    assert found["N"]["cr"] == "a_200_4#"


def test_effective_capacitances_of_the_case():
    netlist, values = case_values()
    caps = plates.effective_capacitances(netlist, values, "xdut")
    # wires: 1 fF on each side to Cs_A, 0.5 fF from the P right plate to the N left plate
    assert caps["cs_a"] == pytest.approx(500.75 * FF)
    assert caps["cs_x"] == pytest.approx(457.7 * FF)
    assert caps["units"][2] == pytest.approx(2.7 * FF)
    assert caps["units"][30] == pytest.approx(2.5 * FF)
    assert caps["cr"] == pytest.approx(500.3 * FF)
    assert caps["cf"] == pytest.approx(4001 * FF)


def test_figures_of_the_case():
    # a1 is 500.3 / 4001 here, not 1/8, so the loop's nominal window correction leaves a few
    # ppm in each mean
    netlist, values = case_values()
    figures, _ = ratio.trim_figures(plates.effective_capacitances(netlist, values, "xdut"))
    assert figures["trim_code"] == 17
    close = {"abs": 2e-3}
    assert figures["trimmed_error_pct"] == pytest.approx(100 * (1001.15 / 1001.5 - 1), **close)
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * (998.65 / 1001.5 - 1), **close)
    assert figures["trim_step_pct"] == pytest.approx(100 * 2.7 / 963.45, **close)
    assert figures["trim_range_pct"] == pytest.approx(100 * (1036.15 / 998.65 - 1), **close)


def test_missing_value_fails():
    netlist, values = case_values()
    del values["c.xdut.x106.c1"]
    with pytest.raises(plates.NetlistError):
        plates.effective_capacitances(netlist, values, "xdut")


@pytest.mark.parametrize("old, new", [
    # an eleventh unit in Cs_A
    ("X106 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86",
     "X106 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86\n"
     "X999 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86"),
    # trim unit 7 of side P without its select gates
    ("X27 a_100_2# S7 a_300_7#", "X27 a_100_2# S8 a_300_7#"),
    # a second net on INP in P1
    ("X0 INP P1 a_100_2#", "X0 INP P1 a_100_9#"),
    # a resistor, which this reader does not model
    ("C0 a_100_1#", "R5 a_100_1# a_100_2# 10\nC0 a_100_1#"),
    # no int1
    (".subckt int1 ", ".subckt int2 "),
    # Cr1 by DN on another net than by DP
    ("X103 REFP DN a_100_4#", "X103 REFP DN a_100_8#"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    with pytest.raises(plates.NetlistError):
        netlist = plates.read_int1(path)
        values = {plates.ngspice_name(c, "xdut"): BIG for c in netlist.capacitors}
        plates.effective_capacitances(netlist, values, "xdut")


def test_show_output_is_read():
    values = plates.read_show(os.path.join(CASES, "ratio_show.txt"))
    assert len(values) == 8
    assert values["c.xdut.c2768"] == pytest.approx(1.85926e-14)
    assert values["c.xdut.x5.c1"] == pytest.approx(2.6521e-15)


@pytest.mark.parametrize("name", ["ratio_show_nan.txt", "ratio_show_short.txt",
                                  "ratio_show_truncated.txt", "no_such_file.txt"])
def test_garbled_show_output_fails(name):
    with pytest.raises(plates.NetlistError):
        plates.read_show(os.path.join(CASES, name))


# THE COMMAND

def bench(tmp_path, netlist, header):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=netlist,
                       SIGNOFF_HEADER=header, SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ratio.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_without_its_environment_fails(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ratio.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_with_a_garbled_netlist_fails(tmp_path):
    path = edited(tmp_path, "X0 INP P1 a_100_2#", "X0 INP P1 a_100_9#")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    result = bench(tmp_path, path, str(header))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_whose_simulation_fails_exits_non_zero(tmp_path):
    # no models in the header: ngspice cannot expand the MIM instances
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    result = bench(tmp_path, os.path.abspath(CASE_NETLIST), str(header))
    assert result.returncode != 0
    assert " = " not in result.stdout
