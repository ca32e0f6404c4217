import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "decimator"))
import run_bench as rb  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CLOCKS, WORDS = 8348, 260


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_passing_bench():
    assert rb.bench_failures(case("decimator_bench_pass.log"), CLOCKS, WORDS) == 0


def test_faulty_comb_counts_its_mismatches():
    assert rb.bench_failures(case("decimator_bench_fault.log"), CLOCKS, WORDS) == 241


def test_log_cut_before_failures_fails():
    with pytest.raises(rb.BenchError):
        rb.bench_failures(case("decimator_bench_truncated.log"), CLOCKS, WORDS)


def test_words_not_compared_fail():
    # 250 of 260 words compared, none counted missing: no pass
    with pytest.raises(rb.BenchError):
        rb.bench_failures(case("decimator_bench_short.log"), CLOCKS, WORDS)


@pytest.mark.parametrize("clocks, words", [(CLOCKS - 1, WORDS), (CLOCKS, WORDS + 1)])
def test_other_stimulus_fails(clocks, words):
    with pytest.raises(rb.BenchError):
        rb.bench_failures(case("decimator_bench_pass.log"), clocks, words)


def test_failures_must_be_their_sum():
    text = case("decimator_bench_pass.log").replace("extra = 0", "extra = 2")
    with pytest.raises(rb.BenchError):
        rb.bench_failures(text, CLOCKS, WORDS)


def test_figure_printed_twice_fails():
    text = case("decimator_bench_pass.log") + "failures = 0\n"
    with pytest.raises(rb.BenchError):
        rb.bench_failures(text, CLOCKS, WORDS)


def test_reset_test():
    assert rb.reset_unknowns(case("decimator_reset_pass.log"), 17 * 400) == 0
    assert rb.reset_unknowns(case("decimator_reset_unknown.log"), 17 * 400) == 34


def test_reset_test_too_short_or_missing_fails():
    with pytest.raises(rb.BenchError):
        rb.reset_unknowns(case("decimator_reset_pass.log"), 10000)
    with pytest.raises(rb.BenchError):
        rb.reset_unknowns("samples = 6817\nunknown_outputs = x\n", 17 * 400)
    with pytest.raises(rb.BenchError):
        rb.reset_unknowns("", 17 * 400)
