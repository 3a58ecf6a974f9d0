# ==============================================================================
# acm.py   ACM equations of the specific-current extractor
# ==============================================================================

import math
import os
import sys
from pathlib import Path

from scipy.optimize import brentq

from presco.wave import InputError, read_table

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# unit counts in xschem/presco_sce_core.sch
STRONG_S1_UNITS = 1    # MS1A/B, 2 strings of 2, ohmic
STRONG_S2_UNITS = 3    # MS2A/B, 6 strings of 2, saturated
WEAK_S4_UNITS = 4      # MW4AA/AB, MW4BA/BB, 8 strings of 2 a leg
WEAK_S5_UNITS = 20     # MW5A[19:0], MW5B[19:0], saturated
R_STRONG = STRONG_S2_UNITS / STRONG_S1_UNITS   # S2/S1 = 3
R_WEAK = WEAK_S5_UNITS / WEAK_S4_UNITS         # S5/S4 = 5


# ---------------------------------------------------------------------------------------------
# Equations of "OTA-C oscillator with low frequency variations for on-chip clock generation in
# serial LVDS-AER links", sections II and IV-A


def phit(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def h(i):
    """h(i) = sqrt(1 + i) + ln(sqrt(1 + i) - 1) - 2 (eq. 2)."""
    if i <= 0:
        raise ValueError(f"inversion level must be positive, got {i}")
    s = math.sqrt(1.0 + i)
    # sqrt(1 + i) - 1 is written as i / (sqrt(1 + i) + 1) to keep small i precise.
    return s + math.log(i / (s + 1.0)) - 2.0


def vch_tapped(i_f, r, vt):
    """Tap voltage phit (h(i_f) - h(i_f / (1 + r))) of a tapped transistor, r = S2/S1 (eq. 10)."""
    return vt * (h(i_f) - h(i_f / (1.0 + r)))


def vch_tapped_weak(r, vt):
    """Weak-inversion asymptote phit ln(1 + S2/S1) (eq. 11)."""
    return vt * math.log(1.0 + r)


def vch_weak_pair(r, vt):
    """Weak stacked pair phit ln((1 + r)(1 + 2r)), r = S5/S4 (eq. 12)."""
    return vt * math.log((1.0 + r) * (1.0 + 2.0 * r))


def if_eq13(r1, r2):
    """Strong-branch level (1 + r1)/(sqrt(1 + r1) - 1)^2 ln^2((1 + r2)(1 + 2 r2)) (eq. 13).

    Eq. 13 takes the strong-inversion asymptote of h, so it lies above the exact balance that
    the simulation follows (if_exact).
    """
    return (1.0 + r1) / (math.sqrt(1.0 + r1) - 1.0) ** 2 * math.log((1.0 + r2) * (1.0 + 2.0 * r2)) ** 2


def if_from_vch(vch, r, vt):
    """Forward level at which a tapped transistor shows vch (eq. 10 inverted)."""
    floor = vch_tapped_weak(r, vt)
    if not vch > floor:
        raise ValueError(f"channel voltage {vch} V is not above the weak limit {floor} V")
    lo, hi = 1e-9, 1.0
    while vch_tapped(hi, r, vt) < vch:
        hi *= 4.0
        if hi > 1e9:
            raise ValueError(f"channel voltage {vch} V out of range")
    return brentq(lambda i: vch_tapped(i, r, vt) - vch, lo, hi, xtol=1e-12, rtol=1e-12)


def if_exact(r1, r2):
    """Strong-branch level where eq. 10 equals eq. 12, which does not depend on phit."""
    return if_from_vch(math.log((1.0 + r2) * (1.0 + 2.0 * r2)), r1, 1.0)


# ---------------------------------------------------------------------------------------------
# Extractor bench


def sce_figures(path):
    """Figures of sce.dat, averaged over its last 10 % of time."""
    d = read_table(path, ["vchs", "vchw", "ix", "tk"])
    t = d["time"]
    win = t >= t[0] + 0.9 * (t[-1] - t[0])
    if win.sum() < 2:
        raise InputError(f"{path}: too few points to average the settled window")
    vchs = float(d["vchs"][win].mean())
    vchw = float(d["vchw"][win].mean())
    temp_c = float(d["tk"][win].mean())
    vt = phit(temp_c)
    pred = if_exact(R_STRONG, R_WEAK)
    try:
        sim = if_from_vch(vchs, R_STRONG, vt)
    except ValueError as err:
        raise InputError(f"{path}: VCHS = {vchs} V cannot be inverted ({err}): dead extractor?")
    return {
        "if_pred": pred,
        "if_eq13": if_eq13(R_STRONG, R_WEAK),
        "if_sim": sim,
        "if_ratio": sim / pred,
        "vchw_pred_mv": 1e3 * vch_weak_pair(R_WEAK, vt),
        "vchw_sim_mv": 1e3 * vchw,
        "ix_ua": 1e6 * float(d["ix"][win].mean()),
    }


def main(argv):
    if len(argv) != 1 or argv[0] != "sce":
        print("usage: python3 -m presco.acm sce", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sce.dat"
    try:
        fig = sce_figures(path)
    except InputError as err:
        print(f"acm: {err}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    # if_sim misses if_pred by a few percent because the weak branch runs at i_f ~ 0.05-0.1
    # with DIBL in S5, the amplifier adds its offset, and S2 sees channel-length modulation and
    # mobility degradation. An error in VCHS doubles in i_f, which goes as VCH^2.
    print("# if_pred: eq. 10 = eq. 12 solved with h(); if_eq13 is the paper's strong-inversion "
          "asymptote (eq. 13), higher by design; if_sim: eq. 10 inverted at the simulated VCHS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
