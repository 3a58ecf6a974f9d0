# ==============================================================================
# test_measure.py   presco.measure on records with known answers
# ==============================================================================

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from presco.measure import run
from presco.wave import InputError, edges

ROOT = Path(__file__).resolve().parents[1]
F0 = 1e6  # Hz
T0 = 1 / F0
EDGE = 2e-9  # s; CLK edge


# ---------------------------------------------------------------------------------------------
# Writing wrdata files


def write_dat(path, cols):
    """Columns (axis first) as wrdata writes them with wr_singlescale and wr_vecnames."""
    names = list(cols)
    data = np.column_stack([np.asarray(cols[n], float) for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in data:
            fh.write("".join(f"{v: .8e} " for v in row) + "\n")


def sample_times(t_end, per_us, extra, seed):
    """Seeded random times on [0, t_end], plus every time in `extra`."""
    rng = np.random.default_rng(seed)
    n = int(per_us * t_end * 1e6)
    t = np.concatenate(([0.0, t_end], rng.uniform(0, t_end, n), np.asarray(extra, float)))
    t = np.unique(np.round(t[(t >= 0) & (t <= t_end)], 15))
    return t


def square_corners(rises, duty, period=T0):
    """Corners of a trapezoid clock that crosses mid-level at `rises` and duty periods later."""
    falls = np.asarray(rises) + duty * period
    c = [r + s * EDGE / 2 for r in rises for s in (-1, 1)]
    c += [f + s * EDGE / 2 for f in falls for s in (-1, 1)]
    return np.array(c), falls


def square(t, rises, falls, rail):
    """Trapezoid clock from 0 to rail, crossing rail/2 exactly at `rises` and `falls`."""
    y = np.zeros_like(t)
    for r, f in zip(rises, falls):
        y = np.maximum(y, np.clip(np.minimum((t - r) / EDGE + 0.5, (f - t) / EDGE + 0.5), 0, 1))
    return y * rail


def ramp(t, top, t_ramp):
    return top * np.clip(t / t_ramp, 0, 1)


# ---------------------------------------------------------------------------------------------
# osc


def make_osc(folder, period=T0, duty=0.45, n=30, vdd=3.3, amp=0.08, amp2=0.06, idd_base=30e-6,
             seed=1, noise=0.0, envelope=None, offset=0.0):
    """n CLK periods after a 2 us supply ramp, with the core scaled by `envelope(t)` if given."""
    rises = 1.5e-6 + period * np.arange(n)
    t_end = rises[-1] + 0.7 * period
    corners, falls = square_corners(rises, duty, period)
    theta0 = 0.3
    k = np.arange(-1, 4 * t_end / period + 8)               # quarter points over the record
    w = 2 * np.pi / period
    peaks = (k * np.pi / 2 - theta0) / w                        # all quarter points
    p12 = (np.arctan2(amp, amp2) + k * np.pi / 2 - theta0) / w  # peaks of v1 - v2
    spikes = np.concatenate((rises - EDGE, rises, rises + EDGE))
    t = sample_times(t_end, 40, np.concatenate((corners, peaks, p12, spikes, [1e-6, 2e-6])), seed)
    vs = ramp(t, vdd, 2e-6)
    clk = square(t, rises, falls, vdd)
    if noise:
        clk = clk + np.random.default_rng(seed + 1).normal(0, noise, t.size)
    th = w * t + theta0
    g = np.ones_like(t) if envelope is None else envelope(t)
    vreff = 1.0 + 0.5e-3 * np.sin(th)
    v1 = vreff + offset + g * amp * np.sin(th)
    v2 = vreff - g * amp2 * np.cos(th)      # v1 - v2 = amp sin + amp2 cos
    pb = 2.5 + 1.5e-3 * np.sin(th)
    # idd with a 40 fC triangle on each rising edge, and 100 uA in the first microsecond
    idd = np.full_like(t, idd_base)
    for r in rises:
        idd += 20e-6 * np.clip(1 - np.abs(t - r) / EDGE, 0, None)
    idd[t < 1e-6] = 100e-6
    su = np.where(t < 2e-6, 2.5, 2e-3)
    write_dat(folder / "osc.dat", dict(time=t, vdd=vs, clk=clk, v1=v1, v2=v2, vreff=vreff, pb=pb,
                                       idd=idd, su=su))


def limits(row):
    spec = tomllib.loads((ROOT / "signoff" / "presco.limits.toml").read_text())["spec"]
    return next(s for s in spec if s["name"] == row)


def passes(row, value):
    s = limits(row)
    return s.get("min", -math.inf) <= value <= s.get("max", math.inf)


def test_osc_exact_figures(tmp_path):
    make_osc(tmp_path)
    v = run("osc", tmp_path).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert v["duty_pct"] == pytest.approx(45.0, abs=1e-5)  # 45, not 55, so edges are not swapped
    assert v["swing_pct"] == pytest.approx(100.0, abs=1e-5)
    assert v["idd_ua"] == pytest.approx(30.04, rel=1e-7)   # whole periods only
    assert v["amp_mv"] == pytest.approx(80.0, rel=1e-6)
    assert v["v12_mv"] == pytest.approx(100.0, rel=1e-6)   # hypot(80, 60)
    assert v["pb_ripple_mv"] == pytest.approx(3.0, rel=1e-5)
    assert v["vreff_ripple_mv"] == pytest.approx(1.0, rel=1e-5)
    assert v["su_mv"] == pytest.approx(2.0, rel=1e-7)
    assert passes("freq_typ", v["freq_mhz"]) and passes("duty", v["duty_pct"])
    assert passes("swing", v["swing_pct"]) and passes("idd", v["idd_ua"])


def test_osc_duty_55(tmp_path):
    make_osc(tmp_path, duty=0.55)
    assert run("osc", tmp_path).values["duty_pct"] == pytest.approx(55.0, abs=1e-5)


@pytest.mark.parametrize("period", [T0 / 2, T0 * 2])
def test_osc_factor_two_fails_the_row(tmp_path, period):
    make_osc(tmp_path, period=period)
    f = run("osc", tmp_path).values["freq_mhz"]
    assert f == pytest.approx(T0 / period, rel=1e-7)
    assert not passes("freq_typ", f)
    assert not passes("freq_max", f) or not passes("freq_min", f)


def test_osc_noisy_clock_edges(tmp_path):
    """The Schmitt band keeps one edge a transition under 20 mV of seeded noise on CLK."""
    make_osc(tmp_path, noise=0.02, seed=7)
    v = run("osc", tmp_path).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert v["duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_osc_half_swing(tmp_path):
    make_osc(tmp_path)
    d = (tmp_path / "osc.dat").read_text().splitlines()
    # CLK from 0.2 to 0.8 VDD, a 60 % swing that still crosses the edge band
    names = d[0].split()
    j = names.index("clk")
    out = [d[0]]
    for line in d[1:]:
        f = [float(x) for x in line.split()]
        f[j] = 0.66 + 0.6 * f[j]
        out.append("".join(f"{x: .8e} " for x in f))
    (tmp_path / "osc.dat").write_text("\n".join(out) + "\n")
    v = run("osc", tmp_path).values
    assert v["swing_pct"] == pytest.approx(60.0, abs=1e-4)
    assert not passes("swing", v["swing_pct"])


def test_osc_growing_core_gives_no_figure(tmp_path):
    """A core still growing 25 % over the last 20 periods gives no figure."""
    make_osc(tmp_path, envelope=lambda t: 0.75 + 0.25 * np.clip(t / 31e-6, 0, 1))
    rep = run("osc", tmp_path)
    assert rep.values == {}
    assert "not settled" in rep.missing["freq_mhz"] and "not settled" in rep.missing["amp_mv"]


def test_osc_decaying_core_gives_no_figure(tmp_path):
    make_osc(tmp_path, envelope=lambda t: 1.3 - 0.3 * np.clip(t / 31e-6, 0, 1))
    assert "not settled" in run("osc", tmp_path).missing["duty_pct"]


def test_osc_settle_time_of_a_growing_core(tmp_path):
    """An envelope 1 - exp(-t/tau) enters the 10 % band at tau ln 10."""
    tau = 2e-6
    make_osc(tmp_path, envelope=lambda t: 1 - np.exp(-t / tau))
    v = run("osc", tmp_path).values
    # peaks of one polarity lie a period apart, with a straight envelope between them
    assert v["t_settle_us"] == pytest.approx(tau * math.log(10) * 1e6, abs=0.1)


def test_osc_offset_core_is_settled(tmp_path):
    """V1 centred 15 mV above VREFF, with steady peaks of 95 and 65 mV, is settled."""
    make_osc(tmp_path, offset=0.015)
    v = run("osc", tmp_path).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert v["amp_mv"] == pytest.approx(80.0, rel=1e-6)


def test_osc_offset_core_growing_gives_no_figure(tmp_path):
    make_osc(tmp_path, offset=0.015, envelope=lambda t: 0.75 + 0.25 * np.clip(t / 31e-6, 0, 1))
    assert "not settled" in run("osc", tmp_path).missing["freq_mhz"]


def test_osc_envelope_within_band_is_settled(tmp_path):
    """Growth of 6 % across the window lies inside the 10 % band."""
    make_osc(tmp_path, envelope=lambda t: 0.94 + 0.06 * np.clip(t / 31e-6, 0, 1))
    v = run("osc", tmp_path).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)


def test_osc_too_few_periods(tmp_path):
    make_osc(tmp_path, n=15)
    rep = run("osc", tmp_path)
    assert rep.values == {}
    assert "freq_mhz" in rep.missing and "21 needed" in rep.missing["freq_mhz"]
    assert "# no freq_mhz:" in rep.text()


# ---------------------------------------------------------------------------------------------
# supply


def make_supply(folder, freqs):
    for (tag, f), seed in zip(freqs.items(), (1, 2, 3)):
        period = 1 / f
        rises = 1e-6 + period * np.arange(25)
        corners, falls = square_corners(rises, 0.5, period)
        t = sample_times(rises[-1] + 0.7 * period, 20, corners, seed)
        vdd = int(tag) / 10
        write_dat(folder / f"supply_{tag}.dat",
                  dict(time=t, vdd=np.full_like(t, vdd), clk=square(t, rises, falls, vdd)))


@pytest.mark.parametrize("order", [(0.99e6, 1.00e6, 1.012e6), (1.012e6, 1.00e6, 0.99e6),
                                   (1.00e6, 1.012e6, 0.99e6), (0.99e6, 1.012e6, 1.00e6)])
def test_supply_largest_change_whichever_file(tmp_path, order):
    freqs = dict(zip(("30", "33", "36"), order))
    make_supply(tmp_path, freqs)
    v = run("supply", tmp_path).values
    for tag, f in freqs.items():
        assert v[f"f{tag}_mhz"] == pytest.approx(f / 1e6, rel=1e-7)
    assert v["fchange_pct"] == pytest.approx(100 * (1.012e6 - 0.99e6) / freqs["33"], rel=1e-6)


def test_supply_missing_frequency(tmp_path):
    make_supply(tmp_path, {"30": 1e6, "33": 1e6, "36": 1e6})
    d = (tmp_path / "supply_36.dat").read_text().splitlines()
    (tmp_path / "supply_36.dat").write_text("\n".join(d[: len(d) // 3]) + "\n")  # 8 periods
    rep = run("supply", tmp_path)
    assert "f36_mhz" in rep.missing and "fchange_pct" in rep.missing
    assert "3.6 V" in rep.missing["fchange_pct"]


def test_supply_missing_file_raises(tmp_path):
    make_supply(tmp_path, {"30": 1e6, "33": 1e6, "36": 1e6})
    (tmp_path / "supply_33.dat").unlink()
    with pytest.raises(InputError, match="not found"):
        run("supply", tmp_path)


# ---------------------------------------------------------------------------------------------
# startup (DR1)


def make_startup(folder, vdd=3.3, t_ramp=10e-6, t_end=60e-6, t_grow=5e-6, tau=5e-6, amp=0.08,
                 clk="ok", su_end=0.0, dip=None, seed=3):
    """Core amplitude amp*(1 - exp(-(t - t_grow)/tau)), optionally times a Gaussian dip."""
    k = np.arange(0, 2 * t_end * F0 + 2)
    peaks = (k + 0.5) / (2 * F0)
    c_on = t_grow - tau * math.log(1 - 3e-3 / amp) if amp > 3e-3 else 0.0
    rises = np.arange(math.ceil(c_on * F0) + 0.25, t_end * F0 - 1) / F0
    corners, falls = square_corners(rises, 0.5)
    t = sample_times(t_end, 50, np.concatenate((peaks, corners, [t_ramp])), seed)
    vs = ramp(t, vdd, t_ramp)
    a = amp * np.clip(1 - np.exp(-(t - t_grow) / tau), 0, None)
    if dip is not None:
        a *= 1 - 0.2 * np.exp(-((t - dip) ** 2) / (2 * (2e-6) ** 2))
    th = 2 * np.pi * F0 * t
    vreff = np.full_like(t, 1.0)
    v1 = vreff + a * np.sin(th)
    v2 = vreff - a / math.sqrt(2) * np.cos(th)
    if clk == "ok":
        c = square(t, rises, falls, 1.0) * vs
    elif clk == "high":
        c = vs.copy()
    elif clk == "stops":  # silent for the last 3 us
        keep = rises < t_end - 3.5e-6
        c = square(t, rises[keep], falls[keep], 1.0) * vs
    su = 2.5 * np.exp(-t / 3e-6) + su_end
    write_dat(folder / "startup.dat",
              dict(time=t, vdd=vs, v1=v1, v2=v2, vreff=vreff, clk=c, su=su))
    return t_grow + tau * math.log(10)  # time of 90 % amplitude


def test_startup_normal(tmp_path):
    t90 = make_startup(tmp_path)
    rep = run("startup", tmp_path)
    v = rep.values
    t3 = 10e-6 * 2.999 / 3.3
    assert v["t3_us"] == pytest.approx(t3 * 1e6, rel=1e-6)
    assert v["amp_final_mv"] == pytest.approx(80.0, rel=2e-3)
    assert v["t_ready_us"] == pytest.approx(t90 * 1e6, abs=0.5)  # peaks every half period
    assert v["t_start_us"] == pytest.approx((t90 - t3) * 1e6, abs=0.5)
    assert passes("startup", v["t_start_us"])


def test_startup_settled_before_3v_gives_zero(tmp_path):
    make_startup(tmp_path, t_ramp=100e-6, t_end=150e-6)  # 90 % at 16.5 us, 3 V at 91 us
    v = run("startup", tmp_path).values
    assert v["t_ready_us"] < v["t3_us"]
    assert v["t_start_us"] == 0.0


def test_startup_final_vdd_exactly_3v0(tmp_path):
    t90 = make_startup(tmp_path, vdd=3.0)
    v = run("startup", tmp_path).values
    t3 = 10e-6 * 2.999 / 3.0
    assert v["t3_us"] == pytest.approx(t3 * 1e6, rel=1e-6)
    assert v["t_start_us"] == pytest.approx((t90 - t3) * 1e6, abs=0.5)


def test_startup_vdd_below_2v999(tmp_path):
    make_startup(tmp_path, vdd=2.99)
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values and "never reaches" in rep.missing["t_start_us"]


def test_startup_last_entry_after_a_dip(tmp_path):
    """The amplitude enters the band, dips to 80 % at 25 us and enters again."""
    make_startup(tmp_path, tau=2e-6, dip=25e-6)
    v = run("startup", tmp_path).values
    re_entry = 25e-6 + 2e-6 * math.sqrt(2 * math.log(2))  # dip back to 10 % at g = 1/2
    assert v["t_ready_us"] == pytest.approx(re_entry * 1e6, abs=0.5)


def test_startup_dead_core_with_clock(tmp_path):
    """A 3 mV core is dead even with CLK toggling, never ready at 0."""
    make_startup(tmp_path, amp=3e-3 + 1e-6, t_grow=-20e-6, t_ramp=100e-6, t_end=150e-6)
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values
    assert "dead core" in rep.missing["t_start_us"]


def test_startup_dead_flat(tmp_path):
    make_startup(tmp_path, amp=0.0, clk="high")
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values
    assert "not oscillating" in rep.missing["t_start_us"]
    assert "CLK not toggling" in rep.missing["t_start_us"]


def test_startup_stuck_startup_gate(tmp_path):
    make_startup(tmp_path, su_end=0.4)
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values and "has not let go" in rep.missing["t_start_us"]
    assert rep.values["su_end_mv"] == pytest.approx(400, rel=1e-3)
    # the same circuit passes when the start-up gate is allowed that high
    assert "t_start_us" in run("startup", tmp_path, su_max=0.45).values


def test_startup_gate_just_below_release(tmp_path):
    make_startup(tmp_path, su_end=0.24)
    assert "t_start_us" in run("startup", tmp_path).values


def test_startup_clock_not_toggling(tmp_path):
    make_startup(tmp_path, clk="high")
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values and "CLK not toggling" in rep.missing["t_start_us"]


def test_startup_clock_stops(tmp_path):
    make_startup(tmp_path, clk="stops")
    rep = run("startup", tmp_path)
    assert "t_start_us" not in rep.values and "CLK stops" in rep.missing["t_start_us"]


# ---------------------------------------------------------------------------------------------
# xstart (DR1)


def make_xstart(folder, t_ramp=10e-6, t_end=40e-6, i_f=1e-6, t_grow=8e-6, tau=3e-6,
                su_end=0.0, vdd=3.3, ring=False, seed=4):
    t = sample_times(t_end, 20 if t_end < 1e-4 else 0.1, [t_ramp], seed)
    if t_end >= 1e-4:
        t = np.unique(np.concatenate((t, np.linspace(0, 60e-6, 3001))))
    x = np.clip((t - t_grow) / tau, 0, None)
    ix = i_f * (1 - np.exp(-x))
    if ring:
        ix = i_f * (1 - np.exp(-x / 2) * np.cos(2 * np.pi * x / 4))
    su = 3.0 * np.exp(-t / 2e-6) + su_end
    write_dat(folder / "xstart.dat",
              dict(time=t, vdd=ramp(t, vdd, t_ramp), ix=ix, su=su))
    return t_grow + tau * math.log(10)


WIN = dict(imin=0.8e-6, imax=1.25e-6)


def test_xstart_normal(tmp_path):
    t90 = make_xstart(tmp_path)
    v = run("xstart", tmp_path, **WIN).values
    t3 = 10e-6 * 2.999 / 3.3
    assert v["ix_final_ua"] == pytest.approx(1.0, rel=1e-4)
    assert v["t_ready_us"] == pytest.approx(t90 * 1e6, abs=0.02)
    assert v["t_start_us"] == pytest.approx((t90 - t3) * 1e6, abs=0.02)
    assert v["su_end_mv"] < 1


def test_xstart_settled_before_3v_gives_zero(tmp_path):
    make_xstart(tmp_path, t_ramp=1e-3, t_end=1.05e-3)
    v = run("xstart", tmp_path, **WIN).values
    assert v["t_ready_us"] < v["t3_us"] and v["t_start_us"] == 0.0


def test_xstart_final_vdd_exactly_3v0(tmp_path):
    t90 = make_xstart(tmp_path, vdd=3.0)
    v = run("xstart", tmp_path, **WIN).values
    assert v["t_start_us"] == pytest.approx((t90 - 10e-6 * 2.999 / 3.0) * 1e6, abs=0.02)


def test_xstart_vdd_below_2v999(tmp_path):
    make_xstart(tmp_path, vdd=2.998)
    rep = run("xstart", tmp_path, **WIN)
    assert "t_start_us" not in rep.values and "never reaches" in rep.missing["t_start_us"]


def test_xstart_dead_extractor(tmp_path):
    """Picoamps settle at once but lie outside the eq. 13 window."""
    make_xstart(tmp_path, i_f=3e-12)
    rep = run("xstart", tmp_path, **WIN)
    assert "t_start_us" not in rep.values
    assert "outside the eq. 13 window" in rep.missing["t_start_us"]


def test_xstart_stuck_startup(tmp_path):
    make_xstart(tmp_path, su_end=0.3)
    rep = run("xstart", tmp_path, **WIN)
    assert "t_start_us" not in rep.values and "has not let go" in rep.missing["t_start_us"]


def test_xstart_ringing_last_entry(tmp_path):
    make_xstart(tmp_path, ring=True)
    v = run("xstart", tmp_path, **WIN).values
    # last x outside 10 % of the measured final value F, on a fine grid
    # for ix/i_f = 1 - exp(-x/2) cos(pi x/2)
    F = v["ix_final_ua"]
    x = np.linspace(0, 10, 200001)
    out = np.abs(1 - np.exp(-x / 2) * np.cos(np.pi * x / 2) - F) > 0.1 * F
    x_in = x[np.flatnonzero(out)[-1] + 1]
    assert v["t_ready_us"] == pytest.approx((8e-6 + 3e-6 * x_in) * 1e6, abs=0.02)


def test_xstart_requires_window(tmp_path):
    make_xstart(tmp_path)
    r = cli("xstart", tmp_path)
    assert r.returncode != 0 and "--imin" in r.stderr


# ---------------------------------------------------------------------------------------------
# xloop (DR8)

FREQ = np.logspace(0, 9, 901)


def write_loop(folder, T, f=FREQ):
    write_dat(folder / "xloop.dat", dict(frequency=f, t_re=T.real, t_im=T.imag))


def poles(a0, *p):
    def T(f):
        out = a0 * np.ones_like(np.asarray(f, float), dtype=complex)
        for pk in p:
            out = out / (1 + 1j * np.asarray(f) / pk)
        return out
    return T


def exact_pm(T, lo=1.0, hi=1e9):
    fu = brentq(lambda f: abs(T(np.array([f]))[0]) - 1, lo, hi, xtol=1e-12, rtol=1e-14)
    return fu, 180 + math.degrees(sum(-math.atan(fu / p) for p in T.p))


def loop(a0, *p):
    T = poles(a0, *p)
    T.p = p
    return T


@pytest.mark.parametrize("a0,p", [(1000.0, (1e3,)), (1e4, (10.0, 1e6)), (300.0, (1e3, 3e5))])
def test_xloop_stable_known_margin(tmp_path, a0, p):
    T = loop(a0, *p)
    if len(p) == 2:  # (1 + x/p1^2)(1 + x/p2^2) = a0^2 solved in x = f^2
        p1, p2 = p
        b = p1 ** 2 + p2 ** 2
        x = (-b + math.sqrt(b * b + 4 * p1 ** 2 * p2 ** 2 * (a0 ** 2 - 1))) / 2
        fu = math.sqrt(x)
    else:
        fu = p[0] * math.sqrt(a0 ** 2 - 1)
    pm = 180 - sum(math.degrees(math.atan(fu / pk)) for pk in p)
    write_loop(tmp_path, T(FREQ))
    v = run("xloop", tmp_path).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert v["ugf_hz"] == pytest.approx(fu, rel=5e-3)
    assert v["dc_gain_db"] == pytest.approx(20 * math.log10(abs(T(FREQ[:1])[0])), abs=1e-6)
    assert v["dc_gain_sign"] == 1.0


def test_xloop_unstable_negative_margin(tmp_path):
    T = loop(1e4, 100.0, 1e5, 1e5)
    fu, pm = exact_pm(T)
    assert pm < -10  # the case really is unstable
    write_loop(tmp_path, T(FREQ))
    v = run("xloop", tmp_path).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert v["pm_deg"] < 0 and not passes("xloop_pm", v["pm_deg"])


def test_xloop_wrapped_phase_no_false_pass(tmp_path):
    """Three poles give -200 deg at the crossing, which a wrapped angle reads as +160 deg."""
    T = loop(2e3, 1e3, 3e5, 3e5)
    fu, pm = exact_pm(T)
    wrapped = 180 + math.degrees(np.angle(T(np.array([fu]))[0]))
    assert wrapped > 45 and pm < 0  # a naive reading would pass this loop
    write_loop(tmp_path, T(FREQ))
    v = run("xloop", tmp_path).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert not passes("xloop_pm", v["pm_deg"])


def test_xloop_positive_feedback_no_figure(tmp_path):
    T = loop(1000.0, 1e3, 1e6)
    write_loop(tmp_path, -T(FREQ))
    rep = run("xloop", tmp_path)
    assert "pm_deg" not in rep.values and "not real and positive" in rep.missing["pm_deg"]
    assert rep.values["dc_gain_sign"] == -1.0
    assert rep.values["dc_gain_db"] == pytest.approx(60.0, abs=1e-4)


def test_xloop_no_crossing(tmp_path):
    write_loop(tmp_path, loop(0.5, 1e3)(FREQ))
    rep = run("xloop", tmp_path)
    assert "pm_deg" not in rep.values and "no 0 dB crossing" in rep.missing["pm_deg"]
    assert "ugf_hz" not in rep.values


def test_xloop_three_crossings(tmp_path):
    db = np.interp(np.log10(FREQ), [0, 3, 4, 5, 9], [20, 10, -5, 5, -60])
    ph = -np.interp(np.log10(FREQ), [0, 9], [0, 150])
    write_loop(tmp_path, 10 ** (db / 20) * np.exp(1j * np.radians(ph)))
    rep = run("xloop", tmp_path)
    assert "pm_deg" not in rep.values and "3 0 dB crossings" in rep.missing["pm_deg"]


def test_xloop_grid_too_coarse(tmp_path):
    """At three decades a step, -51 deg then -258 deg would unwrap to +102 deg."""
    f = np.logspace(0, 9, 4)
    write_loop(tmp_path, loop(1e5, 1e3, 1e4, 1e5)(f), f)
    rep = run("xloop", tmp_path)
    assert "pm_deg" not in rep.values and "too coarse" in rep.missing["pm_deg"]


def test_xloop_frequency_axis_must_increase(tmp_path):
    T = loop(1000.0, 1e3)(FREQ)
    write_loop(tmp_path, T[::-1], FREQ[::-1])
    with pytest.raises(InputError, match="frequency axis"):
        run("xloop", tmp_path)


# ---------------------------------------------------------------------------------------------
# enable (DR6)


def make_enable(folder, delays=(1e-6, 5e-6), tau=2e-6, amp=0.08, never=False, seed=5):
    """EN low over 40.0-40.2 us and 100-200 us, the core back delays[k] after each EN rise."""
    t_end = 270e-6
    lows = [(40e-6, 40.2e-6), (100e-6, 200e-6)]
    k = np.arange(0, 2 * t_end * F0 + 2)
    peaks = (k + 0.5) / (2 * F0)
    en_c = [x + s * 5e-9 for lo in lows for x in lo for s in (-1, 1)]
    # amplitude zero while EN is low and for delays[k] after it rises
    starts = [1e-6] + [r + d for (_, r), d in zip(lows, delays)]
    cand = np.arange(0.25, t_end * F0 - 1) / F0
    t = sample_times(t_end, 20, np.concatenate((peaks, en_c, cand - EDGE / 2, cand + EDGE / 2,
                                                [x for f, r in lows
                                                 for x in (f, f + 1e-6, r + 10e-9)])), seed)

    def amplitude(x):
        a = np.zeros_like(x)
        for j, s in enumerate(starts):
            end = lows[j][0] if j < len(lows) else np.inf
            on = (x >= s) & (x < end)
            if never and j == 2:
                continue
            a[on] = amp * (1 - np.exp(-(x[on] - s) / tau))
        return a

    a = amplitude(t)
    en_hi = np.ones_like(t)
    for f, r in lows:
        en_hi = np.minimum(en_hi, np.clip(np.maximum((f - t), (t - r)) / 10e-9 + 0.5, 0, 1))
    # CLK toggles while the amplitude is above 3 mV (the comparator's offset)
    live = amplitude(cand) > 3e-3
    rises = cand[live]
    c = square(t, rises, rises + 0.5 * T0, 3.3)
    # idd 35 uA running, and with EN low 20 uA for 1 us, then 0.3 uA
    idd = np.full_like(t, 35e-6)
    for f, r in lows:
        idd[(t >= f) & (t < r + 10e-9)] = 0.3e-6
        idd[(t >= f) & (t < f + 1e-6)] = 20e-6
    vreff = np.full_like(t, 1.0)
    write_dat(folder / "enable.dat",
              dict(time=t, vdd=np.full_like(t, 3.3), en=3.3 * en_hi,
                   v1=vreff + a * np.sin(2 * np.pi * F0 * t), vreff=vreff, clk=c, idd=idd))
    return [d + tau * math.log(10) for d in delays]


@pytest.mark.parametrize("delays", [(1e-6, 5e-6), (5e-6, 1e-6)])
def test_enable_worse_restart_whichever_pulse(tmp_path, delays):
    expect = make_enable(tmp_path, delays)
    v = run("enable", tmp_path).values
    assert v["t_restart1_us"] == pytest.approx(expect[0] * 1e6, abs=0.5)
    assert v["t_restart2_us"] == pytest.approx(expect[1] * 1e6, abs=0.5)
    assert v["t_restart_us"] == max(v["t_restart1_us"], v["t_restart2_us"])
    assert v["t_restart_us"] == pytest.approx(max(expect) * 1e6, abs=0.5)
    assert v["ioff_ua"] == pytest.approx(0.3, rel=1e-6)  # second half of the 100 us pulse


def test_enable_core_never_returns(tmp_path):
    make_enable(tmp_path, never=True)
    rep = run("enable", tmp_path)
    assert "t_restart1_us" in rep.values
    assert "t_restart2_us" not in rep.values and "t_restart_us" not in rep.values
    assert "pulse 2" in rep.missing["t_restart_us"]


def test_enable_no_pulse(tmp_path):
    t = np.linspace(0, 20e-6, 2001)
    one = np.ones_like(t)
    write_dat(tmp_path / "enable.dat", dict(time=t, vdd=3.3 * one, en=3.3 * one, v1=one,
                                            vreff=one, clk=0 * one, idd=35e-6 * one))
    rep = run("enable", tmp_path)
    assert rep.values == {} and "no EN-low pulse" in rep.missing["t_restart_us"]


def test_xloop_low_frequency_angle(tmp_path):
    """A sweep that starts at the dominant pole, with T(f_min) at -45 deg, gives no margin."""
    write_loop(tmp_path, loop(1000.0, 1.0, 1e6)(FREQ))
    rep = run("xloop", tmp_path)
    assert "pm_deg" not in rep.values and "-45.0 deg" in rep.missing["pm_deg"]
    assert rep.values["dc_gain_sign"] == 1.0


# ---------------------------------------------------------------------------------------------
# Primitives


def test_edges_ignore_glitch_inside_band():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8.0])
    y = np.array([0, 0, 1.8, 1.5, 1.9, 3.3, 3.3, 0, 0])  # 1.8 -> 1.5 -> 1.9 stays in 1.32..1.98
    rises, falls = edges(t, y, 1.65, 0.33)
    assert rises == pytest.approx([3 + (1.65 - 1.5) / 0.4])  # the last crossing of the level
    assert falls == pytest.approx([6 + 1.65 / 3.3])


def test_spice_vector_names_are_accepted(tmp_path):
    """A deck that writes v(clk) instead of a let-vector named clk reads the same."""
    make_supply(tmp_path, {"30": 1e6, "33": 1e6, "36": 1e6})
    for tag in ("30", "33", "36"):
        p = tmp_path / f"supply_{tag}.dat"
        lines = p.read_text().splitlines()
        lines[0] = lines[0].replace("clk   ", "V(clk)").replace("vdd   ", "v(vdd)")
        p.write_text("\n".join(lines) + "\n")
    assert run("supply", tmp_path).values["f33_mhz"] == pytest.approx(1.0, rel=1e-7)


# ---------------------------------------------------------------------------------------------
# Inputs that must fail loudly


def spoil(path, how):
    lines = path.read_text().splitlines()
    if how == "empty":
        path.write_text("")
    elif how == "header_only":
        path.write_text(lines[0] + "\n")
    elif how == "row_cut_short":
        path.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    elif how == "text_in_number":
        f = lines[500].split()
        f[2] = "1.2345e-0x"
        lines[500] = " ".join(f)
        path.write_text("\n".join(lines) + "\n")
    elif how == "nan":
        f = lines[500].split()
        f[3] = "nan"
        lines[500] = " ".join(f)
        path.write_text("\n".join(lines) + "\n")
    elif how == "wrong_column":
        lines[0] = lines[0].replace("clk", "ckl")
        path.write_text("\n".join(lines) + "\n")
    elif how == "duplicate_column":
        lines[0] = lines[0].replace("v2 ", "v1 ")
        path.write_text("\n".join(lines) + "\n")
    elif how == "time_backwards":
        lines[300], lines[301] = lines[301], lines[300]
        path.write_text("\n".join(lines) + "\n")
    elif how == "missing":
        path.unlink()


BAD = ["missing", "empty", "header_only", "row_cut_short", "text_in_number", "nan",
       "wrong_column", "duplicate_column", "time_backwards"]


@pytest.mark.parametrize("how", BAD)
def test_bad_osc_file_raises(tmp_path, how):
    make_osc(tmp_path)
    spoil(tmp_path / "osc.dat", how)
    with pytest.raises(InputError):
        run("osc", tmp_path)


@pytest.mark.parametrize("how", BAD)
def test_bad_osc_file_cli_exits_nonzero(tmp_path, how):
    make_osc(tmp_path)
    spoil(tmp_path / "osc.dat", how)
    r = cli("osc", tmp_path)
    assert r.returncode != 0
    assert r.stdout == "" and "error" in r.stderr


@pytest.mark.parametrize("kind,opts", [("supply", {}), ("startup", {}), ("xstart", WIN),
                                       ("xloop", {}), ("enable", {})])
def test_missing_file_each_kind(tmp_path, kind, opts):
    with pytest.raises(InputError, match="not found"):
        run(kind, tmp_path, **opts)


def test_startup_garbled_raises(tmp_path):
    make_startup(tmp_path)
    spoil(tmp_path / "startup.dat", "nan")
    with pytest.raises(InputError):
        run("startup", tmp_path)


# ---------------------------------------------------------------------------------------------
# Command line


def cli(*args, env=None, folder_arg=True):
    argv = [sys.executable, "-m", "presco.measure", args[0]]
    if folder_arg:
        argv += ["--dir", str(args[1])]
    argv += [str(a) for a in args[2:]]
    e = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    e.update(env or {})
    return subprocess.run(argv, cwd=ROOT, env=e, capture_output=True, text=True, timeout=120)


def parse(stdout):
    figs = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        name, eq, value = line.partition(" = ")
        assert eq and name.isidentifier(), line
        figs[name] = float(value)
    return figs


def test_cli_osc_happy_path(tmp_path):
    make_osc(tmp_path)
    r = cli("osc", tmp_path)
    assert r.returncode == 0, r.stderr
    figs = parse(r.stdout)
    assert figs["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert figs["duty_pct"] == pytest.approx(45.0, abs=1e-5)


def test_cli_uses_signoff_dir(tmp_path):
    make_xstart(tmp_path)
    r = cli("xstart", tmp_path, "--imin", 0.8e-6, "--imax", 1.25e-6,
            env={"SIGNOFF_DIR": str(tmp_path)}, folder_arg=False)
    assert r.returncode == 0, r.stderr
    assert "t_start_us" in parse(r.stdout)


def test_cli_without_folder_is_an_error(tmp_path):
    make_osc(tmp_path)
    r = cli("osc", tmp_path, folder_arg=False)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_cli_missing_figure_is_a_measured_outcome(tmp_path):
    write_loop(tmp_path, -loop(1000.0, 1e3)(FREQ))
    r = cli("xloop", tmp_path)
    assert r.returncode == 0, r.stderr
    assert "# no pm_deg:" in r.stdout and "pm_deg" not in parse(r.stdout)
    assert parse(r.stdout)["dc_gain_sign"] == -1.0
