# ==============================================================================
# test_idd.py   supply current over the settled clock window
# ==============================================================================

import numpy as np
import pytest

from presco.curves import supply_current
from presco.wave import InputError

F0 = 1e6        # Hz
VDD = 3.3       # V
LOW = 40e-6     # A, CLK low
STEP = 6e-6     # A, added while CLK is high


def record(duty=0.5, n=30, points=400):
    """CLK square with even steps and a current that follows it, on a 3.3 V supply."""
    t = np.arange(n * points) / (points * F0)
    phase = (t * F0) % 1.0
    high = (phase >= 0.25) & (phase < 0.25 + duty)
    clk = np.where(high, VDD, 0.0)
    idd = LOW + STEP * high
    return t, idd, clk, np.full_like(t, VDD)


def test_square_current_gives_its_means_and_first_harmonic():
    s = supply_current(*record())
    assert s["freq"] == pytest.approx(F0, rel=1e-6)
    assert s["mean"] == pytest.approx(LOW + STEP / 2, rel=2e-3)
    assert s["clk_high"] == pytest.approx(LOW + STEP, rel=2e-3)
    assert s["clk_low"] == pytest.approx(LOW, rel=2e-3)
    assert s["peak"] == pytest.approx(LOW + STEP)
    # a 0-to-STEP square of half duty has a fundamental of 2 STEP / pi
    assert s["first"] == pytest.approx(2 * STEP / np.pi, rel=1e-2)


def test_current_against_inverted_clock_swaps_high_and_low():
    t, idd, clk, vdd = record()
    s = supply_current(t, idd, VDD - clk, vdd)
    assert s["clk_high"] == pytest.approx(LOW, rel=2e-3)
    assert s["clk_low"] == pytest.approx(LOW + STEP, rel=2e-3)


def test_quarter_duty_first_harmonic():
    s = supply_current(*record(duty=0.25))
    assert s["first"] == pytest.approx(2 * STEP * np.sin(np.pi / 4) / np.pi, rel=1e-2)
    assert s["mean"] == pytest.approx(LOW + STEP / 4, rel=2e-3)


def test_stopped_clock_fails():
    t, idd, clk, vdd = record()
    with pytest.raises(InputError):
        supply_current(t, idd, np.zeros_like(clk), vdd)


def test_short_record_fails():
    t, idd, clk, vdd = record(n=10)
    with pytest.raises(InputError):
        supply_current(t, idd, clk, vdd)
