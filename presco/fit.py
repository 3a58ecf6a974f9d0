# ==============================================================================
# fit.py   block parameters from DC sweeps and C-V tables
# ==============================================================================

import numpy as np

from presco.wave import InputError, read_table

SLOPE_HALF_WIDTH = 10e-3  # V; the slope at zero is a straight fit over |u| <= this
MIN_FIT_POINTS = 4        # points a fit must hold on each side of zero
HARMONIC_POINTS = 720     # samples of theta over one period


# ---------------------------------------------------------------------------------------------
# Reading


def read_sweep(path, axis, columns):
    """A wrdata sweep table as {name: array}; raises InputError unless every value is there.

    The axis must increase strictly, since the fits interpolate on it.
    """
    table = read_table(path, columns, axis=axis)
    if np.any(np.diff(table[axis]) <= 0):
        raise InputError(f"{path}: sweep axis '{axis}' does not increase strictly")
    return table


# ---------------------------------------------------------------------------------------------
# Transconductance


def _window(u, half, what):
    inside = np.abs(u) <= half * (1 + 1e-9)
    if np.sum(inside & (u > 0)) < MIN_FIT_POINTS or np.sum(inside & (u < 0)) < MIN_FIT_POINTS:
        raise InputError(f"{what}: fewer than {MIN_FIT_POINTS} sweep points each side of zero "
                         f"within +-{half * 1e3:.4g} mV")
    if u.min() > -half * (1 - 1e-6) or u.max() < half * (1 - 1e-6):
        raise InputError(f"{what}: sweep covers {u.min() * 1e3:.4g} .. {u.max() * 1e3:.4g} mV, "
                         f"+-{half * 1e3:.4g} mV needed")
    return inside


def slope(u, i, span):
    """G = dI/du at u = 0, and its flatness over |u| <= span.

    Returns (G, low_pct, high_pct), the lowest and highest local slope over the span as a
    percentage off G.
    """
    u = np.asarray(u, float)
    i = np.asarray(i, float)
    at_zero = _window(u, SLOPE_HALF_WIDTH, "slope at zero")
    g = np.polyfit(u[at_zero], i[at_zero], 1)[0]
    if g == 0:
        raise InputError("slope at zero is 0")
    inside = _window(u, span, "flatness")
    local = np.gradient(i, u)[inside]
    return g, 100 * (local.min() / g - 1), 100 * (local.max() / g - 1)


def odd_cubic(u, i, span):
    """Least-squares I = a1 u + a3 u^3 over |u| <= span; returns (a1, a3).

    The current is made odd first, (I(u) - I(-u)) / 2 on the sweep's own grid mirrored by
    interpolation, so that an offset or an even part does not leak into a1 and a3.
    """
    u = np.asarray(u, float)
    i = np.asarray(i, float)
    inside = _window(u, span, "cubic fit")
    x = u[inside]
    y = 0.5 * (i[inside] - np.interp(-x, u, i))
    basis = np.column_stack((x, x ** 3))
    (a1, a3), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(a1), float(a3)


def limiter(u, i, span):
    """Gh and vL of I = Gh u (1 - (u / 2vL)^2) fitted over |u| <= span."""
    a1, a3 = odd_cubic(u, i, span)
    if a1 <= 0 or a3 >= 0:
        raise InputError(f"limiter fit a1 = {a1:.4g} A/V, a3 = {a3:.4g} A/V^3: "
                         "not a limiting transconductance (a1 > 0, a3 < 0 needed)")
    return a1, float(np.sqrt(-a1 / (4 * a3)))


# ---------------------------------------------------------------------------------------------
# Capacitance


def first_harmonic_c(v, c, amplitude, centre=0.0):
    """First-harmonic C of the table c(v) for v = centre + amplitude sin(theta).

    The charge current C(v) dv/dt has a fundamental of C1 * amplitude * omega with
    C1 = mean(C cos^2) / mean(cos^2); amplitude 0 gives c(centre).
    """
    v = np.asarray(v, float)
    c = np.asarray(c, float)
    if amplitude < 0:
        raise InputError(f"negative amplitude {amplitude:g} V")
    low, high = centre - amplitude, centre + amplitude
    if low < v.min() - 1e-9 or high > v.max() + 1e-9:
        raise InputError(f"C-V table covers {v.min():.4g} .. {v.max():.4g} V, "
                         f"the swing needs {low:.4g} .. {high:.4g} V")
    theta = (np.arange(HARMONIC_POINTS) + 0.5) * 2 * np.pi / HARMONIC_POINTS
    weight = np.cos(theta) ** 2
    return float(np.sum(np.interp(centre + amplitude * np.sin(theta), v, c) * weight)
                 / np.sum(weight))
