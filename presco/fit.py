# ==============================================================================
# fit.py   describing-function fits of the core's elements
# ==============================================================================

import numpy as np

from presco.wave import InputError

MIN_POINTS_PER_PERIOD = 50  # time points a record must hold in each period
MIN_PHASE = 0.05            # rad; least lag between two drives for a two-coefficient split


# ---------------------------------------------------------------------------------------------
# Fundamentals


def fundamental(t, x, freq, start, periods):
    """Complex amplitude X of x(t) = Re(X exp(j w t)) + harmonics over `periods` whole
    periods from `start`, by trapezoidal integration on the record's own time points.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1:
        raise InputError("time and signal differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise InputError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise InputError("record time does not increase strictly")
    if freq <= 0 or periods < 1:
        raise InputError(f"frequency {freq:g} Hz over {periods} periods")
    stop = start + periods / freq
    if t[0] > start + 1e-15 or t[-1] < stop * (1 - 1e-9):
        raise InputError(f"record covers {t[0] * 1e6:.4g} .. {t[-1] * 1e6:.4g} us, "
                         f"{start * 1e6:.4g} .. {stop * 1e6:.4g} us needed")
    inside = (t > start) & (t < stop)
    if np.sum(inside) < MIN_POINTS_PER_PERIOD * periods:
        raise InputError(f"{np.sum(inside)} time points over {periods} periods, "
                         f"{MIN_POINTS_PER_PERIOD} a period needed")
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.interp(tw, t, x)
    y = xw * np.exp(-2j * np.pi * freq * tw)
    return complex(2 * freq / periods * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tw)))


# ---------------------------------------------------------------------------------------------
# Element admittances


def split_load(current, v_self, v_other, omega):
    """(k_self, k_other) in F of a node load I = -j w (k_self V_self - k_other V_other).

    current is the load's fundamental into its node. One complex current gives both real
    coefficients only because the two node voltages are not in phase.
    """
    if omega <= 0:
        raise InputError(f"angular frequency {omega:g}")
    lag = np.angle(v_other / v_self) if v_self != 0 and v_other != 0 else 0.0
    if abs(np.sin(lag)) < np.sin(MIN_PHASE):
        raise InputError(f"node voltages {np.degrees(lag):.3g} deg apart: "
                         "too close in phase to split a load")
    z = 1j * current / omega
    a = np.array([[v_self.real, -v_other.real], [v_self.imag, -v_other.imag]])
    k_self, k_other = np.linalg.solve(a, [z.real, z.imag])
    return float(k_self), float(k_other)


def limiter(amplitudes, gn):
    """Gh and vL of I = Gh u (1 - (u / 2vL)^2) from its describing function at two or more
    amplitudes: the fundamental at amplitude A is Gh A (1 - 3 A^2 / (16 vL^2)), a straight
    line in A^2, fitted by least squares.
    """
    a2 = np.asarray(amplitudes, float) ** 2
    gn = np.asarray(gn, float)
    if a2.shape != gn.shape or a2.size < 2:
        raise InputError("limiter fit needs the fundamental at two or more amplitudes")
    if np.ptp(a2) < 0.05 * np.max(a2):
        raise InputError("limiter amplitudes too close together to fit")
    slope, gh = np.polyfit(a2, gn, 1)
    if gh <= 0 or slope >= 0:
        raise InputError(f"limiter fit Gh = {gh:.4g} A/V, slope {slope:.4g} A/V^3: "
                         "not a limiting transconductance (Gh > 0, falling with amplitude)")
    return float(gh), float(np.sqrt(-3 * gh / (16 * slope)))
