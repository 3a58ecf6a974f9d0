# ==============================================================================
# test_fit.py   block-parameter fits on curves with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from presco import fit
from presco.wave import InputError

GH = 52e-6     # A/V
VL = 60e-3     # V
G = 21e-6      # A/V


def limiter_curve(u, gh=GH, vl=VL):
    return gh * u * (1 - (u / (2 * vl)) ** 2)


@pytest.fixture
def grid():
    return np.linspace(-0.4, 0.4, 401)


# ---------------------------------------------------------------------------------------------
# Limiter and slope


def test_exact_cubic(grid):
    # a pure odd cubic plus an offset and an even term, which the fit must ignore
    i = limiter_curve(grid) + 1e-7 + 3e-5 * grid ** 2
    gh, vl = fit.limiter(grid, i, 0.2)
    assert gh == pytest.approx(GH, rel=1e-9)
    assert vl == pytest.approx(VL, rel=1e-9)


def test_factor_of_two_caught(grid):
    gh, vl = fit.limiter(grid, limiter_curve(grid, vl=2 * VL), 0.2)
    assert vl == pytest.approx(2 * VL, rel=1e-9)
    assert not math.isclose(vl, VL, rel_tol=0.5)
    gh, _ = fit.limiter(grid, limiter_curve(grid, gh=GH / 2), 0.2)
    assert gh == pytest.approx(GH / 2, rel=1e-9)


def test_swapped_sign_caught(grid):
    with pytest.raises(InputError, match="not a limiting"):
        fit.limiter(grid, -limiter_curve(grid), 0.2)
    g, _, _ = fit.slope(grid, -G * grid, 0.1)
    assert g == pytest.approx(-G, rel=1e-9)


def test_slope_and_flatness(grid):
    i = G * grid * (1 - (grid / 0.5) ** 2)
    g, low, high = fit.slope(grid, i, 0.1)
    assert g == pytest.approx(G, rel=1e-3)
    assert low == pytest.approx(-12, abs=0.1)   # slope 1 - 3 (0.1 / 0.5)^2 at the span's ends
    assert high == pytest.approx(0, abs=0.1)


def test_span_beyond_sweep(grid):
    with pytest.raises(InputError, match="covers"):
        fit.limiter(grid, limiter_curve(grid), 0.5)


# ---------------------------------------------------------------------------------------------
# First-harmonic capacitance


def test_harmonic_c_of_a_line():
    # C = c0 + k v over v = A sin: the odd part averages out
    v = np.linspace(-0.3, 0.3, 61)
    assert fit.first_harmonic_c(v, 2e-12 + 3e-12 * v, 0.2) == pytest.approx(2e-12, rel=1e-9)


def test_harmonic_c_weights_the_crossings():
    # C = c0 + k v^2: mean(sin^2 cos^2) / mean(cos^2) = 1/4, against 1/2 for a plain average
    v = np.linspace(-0.3, 0.3, 601)
    c = fit.first_harmonic_c(v, 1e-12 + 40e-12 * v ** 2, 0.2)
    assert c == pytest.approx(1e-12 + 40e-12 * 0.04 / 4, rel=1e-4)


def test_harmonic_c_outside_table():
    v = np.linspace(-0.1, 0.1, 11)
    with pytest.raises(InputError, match="swing needs"):
        fit.first_harmonic_c(v, np.ones(11), 0.2)


# ---------------------------------------------------------------------------------------------
# Sweep files


def sweep_text(rows):
    return " v-sweep         i_nl           \n" + "".join(f" {a: .8e} {b: .8e} \n" for a, b in rows)


def test_sweep_read(tmp_path):
    p = tmp_path / "ota.dat"
    p.write_text(sweep_text([(-0.1, -1e-6), (0.0, 0.0), (0.1, 1e-6)]))
    t = fit.read_sweep(p, "v-sweep", ["i_nl"])
    assert t["i_nl"][2] == pytest.approx(1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "empty"),
    (" v-sweep         i_nl           \n -1.0e-01 -1.0e-06 \n 0.0e+00 \n", "fields"),
    (" v-sweep         i_nl           \n -1.0e-01 -1.0e-06 \n 0.0e+00 x1 \n", "not a number"),
    (" v-sweep         i_nl           \n -1.0e-01 -1.0e-06 \n 0.0e+00 nan \n", "nan"),
    (" v-sweep         i_la           \n -1.0e-01 -1.0e-06 \n 0.0e+00 0.0 \n", "no column"),
    (" v-sweep         i_nl           \n -1.0e-01 -1.0e-06 \n 1.0e-01 0.0 \n 1.0e-01 0.0 \n",
     "increase"),
])
def test_sweep_fails_loudly(tmp_path, text, message):
    p = tmp_path / "ota.dat"
    if text is not None:
        p.write_text(text)
    with pytest.raises(InputError, match=message):
        fit.read_sweep(p, "v-sweep", ["i_nl"])
