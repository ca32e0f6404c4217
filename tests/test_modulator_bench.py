import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[0:0] = [str(ROOT), str(ROOT / "benches")]
import modulator  # noqa: E402
from model.fits import BlockError  # noqa: E402

PERIOD = modulator.PERIOD


def phase_lines(lag, clocks=8, supply=1.8, p1_edge=0.3e-9, step=20e-12):
    """CLK rising over 1 ns from each multiple of the period, and P1 rising over p1_edge from
    lag - p1_edge / 2 on, both high for half a period."""
    time = np.arange(0, clocks * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.clip(phase / 1e-9, 0, 1) * (phase < PERIOD / 2) * supply
    start = lag - p1_edge / 2
    p1 = np.clip((phase - start) / p1_edge, 0, 1) * (phase < PERIOD / 2 + 3e-9) * supply
    return time, clock, p1, np.full_like(time, supply)


# P1's lag after the start of CLK's rise

@pytest.mark.parametrize("lag", [3.3e-9, 5.1e-9])
def test_p1_lag_known_answer(lag):
    time, clock, p1, supply = phase_lines(lag)
    edge_at_ten_percent = lag - 0.3e-9 / 2 + 0.1 * 0.3e-9
    assert modulator.p1_lag(time, clock, p1, supply) == pytest.approx(edge_at_ten_percent,
                                                                      abs=2e-12)


def test_p1_lag_reads_the_rising_edge_not_the_falling_one():
    time, clock, p1, supply = phase_lines(3.3e-9)
    falling_first = supply - p1
    with pytest.raises(BlockError):
        modulator.p1_lag(time, clock, falling_first, supply)


def test_p1_lag_without_p1_fails():
    time, clock, p1, supply = phase_lines(3.3e-9)
    with pytest.raises(BlockError):
        modulator.p1_lag(time, clock, np.zeros_like(p1), supply)


def test_p1_lag_spread_over_the_clocks_fails():
    time, clock, p1, supply = phase_lines(3.3e-9)
    _, _, late, _ = phase_lines(3.7e-9)
    last_period = time > 7 * PERIOD
    with pytest.raises(BlockError):
        modulator.p1_lag(time, clock, np.where(last_period, late, p1), supply)


def test_p1_lag_takes_the_median_of_a_step_sized_spread():
    time, clock, p1, supply = phase_lines(3.3e-9)
    _, _, late, _ = phase_lines(3.43e-9)
    last_period = time > 7 * PERIOD
    lag = modulator.p1_lag(time, clock, np.where(last_period, late, p1), supply)
    assert lag == pytest.approx(3.3e-9 - 0.3e-9 / 2 + 0.1 * 0.3e-9, abs=2e-12)


# the decks

class FakeCorner:
    header = Path("/kit/header.spice")
    netlist = Path("/run/cells.spice")


def test_lag_deck_is_short_and_writes_the_phase_lines():
    deck = modulator.lag_deck(FakeCorner(), {"vin": "0.4"})
    assert "tran 0.1n 2u 0 1n" in deck
    assert "wrdata p1lag.dat v(vdd) v(clk) v(xdut.p1)" in deck
    assert ".param ramp=0.5u" in deck
    assert "130.5u" not in deck


def test_main_deck_takes_the_measured_lag():
    deck = modulator.modulator_deck(FakeCorner(), {"vin": "-0.4", "p1lag": "3.302n"})
    assert ".param p1lag=3.302n" in deck
    assert ".param vin=-0.4" in deck
    assert deck.count("pulse(0 1 {p1lag") == 4
