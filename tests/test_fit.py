# ==============================================================================
# test_fit.py   describing-function fits on signals with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from presco import fit
from presco.wave import InputError

FREQ = 1.01e6   # Hz
OMEGA = 2 * math.pi * FREQ
GH = 29e-6      # A/V
VL = 0.11       # V


def record(x, periods=2, points=900):
    """Uneven time points over `periods` periods, as a variable-step transient gives."""
    rng = np.random.default_rng(1)
    steps = rng.uniform(0.5, 1.5, points * periods)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= periods / FREQ / t[-1]
    return t, x(t)


# ---------------------------------------------------------------------------------------------
# Fundamentals


def test_fundamental_of_a_sinusoid_with_harmonics():
    # 0.16 sin(w t - 0.7) = Re(0.16 exp(-j (0.7 + pi/2)) exp(j w t)), plus offset and harmonics
    t, x = record(lambda t: 0.01 + 0.16 * np.sin(OMEGA * t - 0.7)
                  + 0.02 * np.cos(3 * OMEGA * t) + 0.005 * np.sin(2 * OMEGA * t))
    got = fit.fundamental(t, x, FREQ, 1 / FREQ, 1)
    want = 0.16 * np.exp(-1j * (0.7 + math.pi / 2))
    assert abs(got - want) < 1e-5 * 0.16


def test_fundamental_sign_and_lag_caught():
    t, x = record(lambda t: 0.1 * np.sin(OMEGA * t))
    t, y = record(lambda t: -0.1 * np.sin(OMEGA * t - 0.5))
    a = fit.fundamental(t, x, FREQ, 0.0, 2)
    b = fit.fundamental(t, y, FREQ, 0.0, 2)
    assert np.angle(b / a) == pytest.approx(math.pi - 0.5, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda t, x: (t[: len(t) // 2], x[: len(x) // 2]), "covers"),
    (lambda t, x: (t[::40], x[::40]), "time points"),
    (lambda t, x: (t, np.where(np.arange(len(x)) == 50, np.nan, x)), "not finite"),
    (lambda t, x: (np.sort(t)[::-1], x), "increase"),
    (lambda t, x: (t, x[:-1]), "length"),
])
def test_fundamental_refuses_short_or_garbled(change, message):
    t, x = record(lambda t: 0.1 * np.sin(OMEGA * t))
    with pytest.raises(InputError, match=message):
        fit.fundamental(*change(t, x), FREQ, 0.0, 2)


# ---------------------------------------------------------------------------------------------
# Loads


def test_split_load_recovers_both_coefficients():
    v1 = 0.16 * np.exp(-1j * math.pi / 2)
    v2 = 0.12 * np.exp(-1j * (math.pi / 2 + 0.75))
    current = -1j * OMEGA * (115e-15 * v1 - 120e-15 * v2)
    k_self, k_other = fit.split_load(current, v1, v2, OMEGA)
    assert k_self == pytest.approx(115e-15, rel=1e-9)
    assert k_other == pytest.approx(120e-15, rel=1e-9)
    # a load taken with the wrong sign reads as negative capacitance
    k_self, _ = fit.split_load(-current, v1, v2, OMEGA)
    assert k_self == pytest.approx(-115e-15, rel=1e-9)


def test_split_load_of_a_capacitor_to_ground():
    v1, v2 = 0.16 + 0j, 0.12 * np.exp(-0.75j)
    k_self, k_other = fit.split_load(-1j * OMEGA * 1.7e-12 * v1, v1, v2, OMEGA)
    assert k_self == pytest.approx(1.7e-12, rel=1e-9)
    assert abs(k_other) < 1e-24


def test_split_load_refuses_nodes_in_phase():
    with pytest.raises(InputError, match="in phase"):
        fit.split_load(1e-9j, 0.16 + 0j, 0.12 + 0.001j, OMEGA)


# ---------------------------------------------------------------------------------------------
# Limiter


def limiter_fundamental(a, gh=GH, vl=VL):
    """Fundamental of Gh u (1 - (u / 2vL)^2) over u = a sin, by sampling one period."""
    theta = np.linspace(0, 2 * math.pi, 4000, endpoint=False)
    u = a * np.sin(theta)
    i = gh * u * (1 - (u / (2 * vl)) ** 2)
    return 2 * np.mean(i * np.sin(theta)) / a


def test_limiter_from_two_amplitudes():
    amplitudes = [0.115, 0.092]
    gh, vl = fit.limiter(amplitudes, [limiter_fundamental(a) for a in amplitudes])
    assert gh == pytest.approx(GH, rel=1e-9)
    assert vl == pytest.approx(VL, rel=1e-9)


def test_limiter_swapped_or_rising_caught():
    amplitudes = [0.115, 0.092]
    with pytest.raises(InputError, match="not a limiting"):
        fit.limiter(amplitudes, [-limiter_fundamental(a) for a in amplitudes])
    with pytest.raises(InputError, match="not a limiting"):
        fit.limiter(amplitudes, [limiter_fundamental(a) for a in reversed(amplitudes)])


def test_limiter_needs_two_distinct_amplitudes():
    with pytest.raises(InputError, match="two or more"):
        fit.limiter([0.1], [GH])
    with pytest.raises(InputError, match="too close"):
        fit.limiter([0.1, 0.1001], [GH, GH])
