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
from tests.make_cases import BAD, FREQ, loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 1e6  # Hz
T0 = 1 / F0


def case(kind, name):
    folder = CASES / kind / name
    assert folder.is_dir(), f"{folder}: no such case"
    return folder


# ---------------------------------------------------------------------------------------------
# osc


def limits(row):
    spec = tomllib.loads((ROOT / "signoff" / "presco.limits.toml").read_text())["spec"]
    return next(s for s in spec if s["name"] == row)


def passes(row, value):
    s = limits(row)
    return s.get("min", -math.inf) <= value <= s.get("max", math.inf)


def test_osc_exact_figures():
    v = run("osc", case("osc", "exact")).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert v["duty_pct"] == pytest.approx(45.0, abs=1e-5)  # 45, not 55, so edges are not swapped
    assert v["swing_pct"] == pytest.approx(100.0, abs=1e-5)
    assert v["idd_ua"] == pytest.approx(30.04, rel=1e-7)   # whole periods only
    assert v["amp_mv"] == pytest.approx(80.0, rel=1e-6)
    assert v["v12_mv"] == pytest.approx(100.0, rel=1e-6)   # hypot(80, 60)
    assert v["pb_ripple_mv"] == pytest.approx(3.0, rel=1e-5)
    assert v["pb_period_mv"] == pytest.approx(3.0, rel=1e-4)
    assert v["vreff_ripple_mv"] == pytest.approx(1.0, rel=1e-5)
    assert v["su_mv"] == pytest.approx(2.0, rel=1e-7)
    assert passes("freq_typ", v["freq_mhz"]) and passes("duty", v["duty_pct"])
    assert passes("swing", v["swing_pct"]) and passes("idd", v["idd_ua"])


def test_osc_duty_55():
    assert run("osc", case("osc", "duty_55")).values["duty_pct"] == pytest.approx(55.0, abs=1e-5)


@pytest.mark.parametrize("name,period", [("period_half", T0 / 2), ("period_double", T0 * 2)])
def test_osc_factor_two_fails_the_row(name, period):
    f = run("osc", case("osc", name)).values["freq_mhz"]
    assert f == pytest.approx(T0 / period, rel=1e-7)
    assert not passes("freq_typ", f)
    assert not passes("freq_max", f) or not passes("freq_min", f)


def test_osc_pb_drift_left_out_of_the_period_ripple():
    """100 mV/ms of drift adds 2 mV across the 20-period window but 0.1 mV within a period."""
    v = run("osc", case("osc", "pb_drift")).values
    assert v["pb_ripple_mv"] > 4.5
    assert v["pb_period_mv"] == pytest.approx(3.0, abs=0.11)


def test_osc_noisy_clock_edges():
    """The Schmitt band keeps one edge a transition under 20 mV of seeded noise on CLK."""
    v = run("osc", case("osc", "noisy")).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert v["duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_osc_half_swing():
    """CLK from 0.2 to 0.8 VDD, a 60 % swing that still crosses the edge band."""
    v = run("osc", case("osc", "half_swing")).values
    assert v["swing_pct"] == pytest.approx(60.0, abs=1e-4)
    assert not passes("swing", v["swing_pct"])


def test_osc_growing_core_gives_no_figure():
    """A core still growing 25 % over the last 20 periods gives no figure."""
    rep = run("osc", case("osc", "growing"))
    assert rep.values == {}
    assert "not settled" in rep.missing["freq_mhz"] and "not settled" in rep.missing["amp_mv"]


def test_osc_decaying_core_gives_no_figure():
    assert "not settled" in run("osc", case("osc", "decaying")).missing["duty_pct"]


def test_osc_settle_time_of_a_growing_core():
    """An envelope 1 - exp(-t/tau) enters the 10 % band at tau ln 10."""
    tau = 2e-6
    v = run("osc", case("osc", "settling")).values
    # peaks of one polarity lie a period apart, with a straight envelope between them
    assert v["t_settle_us"] == pytest.approx(tau * math.log(10) * 1e6, abs=0.1)


def test_osc_offset_core_is_settled():
    """V1 centred 15 mV above VREFF, with steady peaks of 95 and 65 mV, is settled."""
    v = run("osc", case("osc", "offset")).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert v["amp_mv"] == pytest.approx(80.0, rel=1e-6)


def test_osc_offset_core_growing_gives_no_figure():
    assert "not settled" in run("osc", case("osc", "offset_growing")).missing["freq_mhz"]


def test_osc_envelope_within_band_is_settled():
    """Growth of 6 % across the window lies inside the 10 % band."""
    v = run("osc", case("osc", "within_band")).values
    assert v["freq_mhz"] == pytest.approx(1.0, rel=1e-7)


def test_osc_too_few_periods():
    rep = run("osc", case("osc", "too_few"))
    assert rep.values == {}
    assert "freq_mhz" in rep.missing and "21 needed" in rep.missing["freq_mhz"]
    assert "# no freq_mhz:" in rep.text()


# ---------------------------------------------------------------------------------------------
# supply


@pytest.mark.parametrize("order", [(0.99e6, 1.00e6, 1.012e6), (1.012e6, 1.00e6, 0.99e6),
                                   (1.00e6, 1.012e6, 0.99e6), (0.99e6, 1.012e6, 1.00e6)])
def test_supply_largest_change_whichever_file(order):
    freqs = dict(zip(("30", "33", "36"), order))
    name = "order_" + "_".join(f"{f / 1e3:g}" for f in order)
    v = run("supply", case("supply", name)).values
    for tag, f in freqs.items():
        assert v[f"f{tag}_mhz"] == pytest.approx(f / 1e6, rel=1e-7)
    assert v["fchange_pct"] == pytest.approx(100 * (1.012e6 - 0.99e6) / freqs["33"], rel=1e-6)


def test_supply_missing_frequency():
    """supply_36.dat cut to its first 8 periods."""
    rep = run("supply", case("supply", "cut_36"))
    assert "f36_mhz" in rep.missing and "fchange_pct" in rep.missing
    assert "3.6 V" in rep.missing["fchange_pct"]


def test_supply_missing_file_raises():
    with pytest.raises(InputError, match="not found"):
        run("supply", case("supply", "no_33"))


# ---------------------------------------------------------------------------------------------
# startup (DR1)

T90_STARTUP = 5e-6 + 5e-6 * math.log(10)  # t_grow + tau ln 10, the 90 % amplitude


def test_startup_normal():
    rep = run("startup", case("startup", "normal"))
    v = rep.values
    t3 = 10e-6 * 2.999 / 3.3
    assert v["t3_us"] == pytest.approx(t3 * 1e6, rel=1e-6)
    assert v["amp_final_mv"] == pytest.approx(80.0, rel=2e-3)
    assert v["t_ready_us"] == pytest.approx(T90_STARTUP * 1e6, abs=0.5)  # peaks every half period
    assert v["t_start_us"] == pytest.approx((T90_STARTUP - t3) * 1e6, abs=0.5)
    assert passes("startup", v["t_start_us"])


def test_startup_settled_before_3v_gives_zero():
    v = run("startup", case("startup", "slow_ramp")).values  # 90 % at 16.5 us, 3 V at 91 us
    assert v["t_ready_us"] < v["t3_us"]
    assert v["t_start_us"] == 0.0


def test_startup_final_vdd_exactly_3v0():
    v = run("startup", case("startup", "vdd_3v0")).values
    t3 = 10e-6 * 2.999 / 3.0
    assert v["t3_us"] == pytest.approx(t3 * 1e6, rel=1e-6)
    assert v["t_start_us"] == pytest.approx((T90_STARTUP - t3) * 1e6, abs=0.5)


def test_startup_vdd_below_2v999():
    rep = run("startup", case("startup", "vdd_2v99"))
    assert "t_start_us" not in rep.values and "never reaches" in rep.missing["t_start_us"]


def test_startup_last_entry_after_a_dip():
    """The amplitude enters the band, dips to 80 % at 25 us and enters again."""
    v = run("startup", case("startup", "dip")).values
    re_entry = 25e-6 + 2e-6 * math.sqrt(2 * math.log(2))  # dip back to 10 % at g = 1/2
    assert v["t_ready_us"] == pytest.approx(re_entry * 1e6, abs=0.5)


def test_startup_dead_core_with_clock():
    """A 3 mV core is dead even with CLK toggling, never ready at 0."""
    rep = run("startup", case("startup", "dead_with_clock"))
    assert "t_start_us" not in rep.values
    assert "dead core" in rep.missing["t_start_us"]


def test_startup_dead_flat():
    rep = run("startup", case("startup", "dead_flat"))
    assert "t_start_us" not in rep.values
    assert "not oscillating" in rep.missing["t_start_us"]
    assert "CLK not toggling" in rep.missing["t_start_us"]


def test_startup_stuck_startup_gate():
    rep = run("startup", case("startup", "gate_stuck"))
    assert "t_start_us" not in rep.values and "has not let go" in rep.missing["t_start_us"]
    assert rep.values["su_end_mv"] == pytest.approx(400, rel=1e-3)
    # the same circuit passes when the start-up gate is allowed that high
    assert "t_start_us" in run("startup", case("startup", "gate_stuck"), su_max=0.45).values


def test_startup_gate_just_below_release():
    assert "t_start_us" in run("startup", case("startup", "gate_below")).values


def test_startup_clock_not_toggling():
    rep = run("startup", case("startup", "clock_high"))
    assert "t_start_us" not in rep.values and "CLK not toggling" in rep.missing["t_start_us"]


def test_startup_clock_stops():
    rep = run("startup", case("startup", "clock_stops"))
    assert "t_start_us" not in rep.values and "CLK stops" in rep.missing["t_start_us"]


# ---------------------------------------------------------------------------------------------
# xstart (DR1)

WIN = dict(imin=0.8e-6, imax=1.25e-6)
T90_XSTART = 8e-6 + 3e-6 * math.log(10)   # t_grow + tau ln 10


def test_xstart_normal():
    v = run("xstart", case("xstart", "normal"), **WIN).values
    t3 = 10e-6 * 2.999 / 3.3
    assert v["ix_final_ua"] == pytest.approx(1.0, rel=1e-4)
    assert v["t_ready_us"] == pytest.approx(T90_XSTART * 1e6, abs=0.02)
    assert v["t_start_us"] == pytest.approx((T90_XSTART - t3) * 1e6, abs=0.02)
    assert v["su_end_mv"] < 1


def test_xstart_settled_before_3v_gives_zero():
    v = run("xstart", case("xstart", "slow_ramp"), **WIN).values
    assert v["t_ready_us"] < v["t3_us"] and v["t_start_us"] == 0.0


def test_xstart_final_vdd_exactly_3v0():
    v = run("xstart", case("xstart", "vdd_3v0"), **WIN).values
    assert v["t_start_us"] == pytest.approx((T90_XSTART - 10e-6 * 2.999 / 3.0) * 1e6, abs=0.02)


def test_xstart_vdd_below_2v999():
    rep = run("xstart", case("xstart", "vdd_2v998"), **WIN)
    assert "t_start_us" not in rep.values and "never reaches" in rep.missing["t_start_us"]


def test_xstart_dead_extractor():
    """Picoamps settle at once but lie outside the eq. 13 window."""
    rep = run("xstart", case("xstart", "dead"), **WIN)
    assert "t_start_us" not in rep.values
    assert "outside the eq. 13 window" in rep.missing["t_start_us"]


def test_xstart_stuck_startup():
    rep = run("xstart", case("xstart", "gate_stuck"), **WIN)
    assert "t_start_us" not in rep.values and "has not let go" in rep.missing["t_start_us"]


def test_xstart_ringing_last_entry():
    v = run("xstart", case("xstart", "ringing"), **WIN).values
    # last x outside 10 % of the measured final value F, on a fine grid
    # for ix/i_f = 1 - exp(-x/2) cos(pi x/2)
    F = v["ix_final_ua"]
    x = np.linspace(0, 10, 200001)
    out = np.abs(1 - np.exp(-x / 2) * np.cos(np.pi * x / 2) - F) > 0.1 * F
    x_in = x[np.flatnonzero(out)[-1] + 1]
    assert v["t_ready_us"] == pytest.approx((8e-6 + 3e-6 * x_in) * 1e6, abs=0.02)


def test_xstart_requires_window():
    r = cli("xstart", case("xstart", "normal"))
    assert r.returncode != 0 and "--imin" in r.stderr


# ---------------------------------------------------------------------------------------------
# xloop (DR8)


def exact_pm(T, lo=1.0, hi=1e9):
    fu = brentq(lambda f: abs(T(np.array([f]))[0]) - 1, lo, hi, xtol=1e-12, rtol=1e-14)
    return fu, 180 + math.degrees(sum(-math.atan(fu / p) for p in T.p))


@pytest.mark.parametrize("name,a0,p", [("stable_1", 1000.0, (1e3,)), ("stable_2", 1e4, (10.0, 1e6)),
                                        ("stable_3", 300.0, (1e3, 3e5))])
def test_xloop_stable_known_margin(name, a0, p):
    T = loop(a0, *p)
    if len(p) == 2:  # (1 + x/p1^2)(1 + x/p2^2) = a0^2 solved in x = f^2
        p1, p2 = p
        b = p1 ** 2 + p2 ** 2
        x = (-b + math.sqrt(b * b + 4 * p1 ** 2 * p2 ** 2 * (a0 ** 2 - 1))) / 2
        fu = math.sqrt(x)
    else:
        fu = p[0] * math.sqrt(a0 ** 2 - 1)
    pm = 180 - sum(math.degrees(math.atan(fu / pk)) for pk in p)
    v = run("xloop", case("xloop", name)).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert v["ugf_hz"] == pytest.approx(fu, rel=5e-3)
    assert v["dc_gain_db"] == pytest.approx(20 * math.log10(abs(T(FREQ[:1])[0])), abs=1e-6)
    assert v["dc_gain_sign"] == 1.0


def test_xloop_unstable_negative_margin():
    T = loop(1e4, 100.0, 1e5, 1e5)
    fu, pm = exact_pm(T)
    assert pm < -10  # the case really is unstable
    v = run("xloop", case("xloop", "unstable")).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert v["pm_deg"] < 0 and not passes("xloop_pm", v["pm_deg"])


def test_xloop_wrapped_phase_no_false_pass():
    """Three poles give -200 deg at the crossing, which a wrapped angle reads as +160 deg."""
    T = loop(2e3, 1e3, 3e5, 3e5)
    fu, pm = exact_pm(T)
    wrapped = 180 + math.degrees(np.angle(T(np.array([fu]))[0]))
    assert wrapped > 45 and pm < 0  # a naive reading would pass this loop
    v = run("xloop", case("xloop", "wrapped")).values
    assert v["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert not passes("xloop_pm", v["pm_deg"])


def test_xloop_positive_feedback_no_figure():
    """-T of a0 = 1000 with poles at 1 kHz and 1 MHz."""
    rep = run("xloop", case("xloop", "positive_feedback"))
    assert "pm_deg" not in rep.values and "not real and positive" in rep.missing["pm_deg"]
    assert rep.values["dc_gain_sign"] == -1.0
    assert rep.values["dc_gain_db"] == pytest.approx(60.0, abs=1e-4)


def test_xloop_no_crossing():
    rep = run("xloop", case("xloop", "no_crossing"))
    assert "pm_deg" not in rep.values and "no 0 dB crossing" in rep.missing["pm_deg"]
    assert "ugf_hz" not in rep.values


def test_xloop_three_crossings():
    """|T| falls through 0 dB, rises through it and falls again."""
    rep = run("xloop", case("xloop", "three_crossings"))
    assert "pm_deg" not in rep.values and "3 0 dB crossings" in rep.missing["pm_deg"]


def test_xloop_grid_too_coarse():
    """At three decades a step, -51 deg then -258 deg would unwrap to +102 deg."""
    rep = run("xloop", case("xloop", "coarse"))
    assert "pm_deg" not in rep.values and "too coarse" in rep.missing["pm_deg"]


def test_xloop_frequency_axis_must_increase():
    with pytest.raises(InputError, match="frequency axis"):
        run("xloop", case("xloop", "backwards"))


# ---------------------------------------------------------------------------------------------
# enable (DR6)


@pytest.mark.parametrize("name,delays", [("short_first", (1e-6, 5e-6)),
                                         ("long_first", (5e-6, 1e-6))])
def test_enable_worse_restart_whichever_pulse(name, delays):
    expect = [d + 2e-6 * math.log(10) for d in delays]  # delay + tau ln 10
    v = run("enable", case("enable", name)).values
    assert v["t_restart1_us"] == pytest.approx(expect[0] * 1e6, abs=0.5)
    assert v["t_restart2_us"] == pytest.approx(expect[1] * 1e6, abs=0.5)
    assert v["t_restart_us"] == max(v["t_restart1_us"], v["t_restart2_us"])
    assert v["t_restart_us"] == pytest.approx(max(expect) * 1e6, abs=0.5)
    assert v["ioff_ua"] == pytest.approx(0.3, rel=1e-6)  # second half of the 100 us pulse


def test_enable_core_never_returns():
    rep = run("enable", case("enable", "never"))
    assert "t_restart1_us" in rep.values
    assert "t_restart2_us" not in rep.values and "t_restart_us" not in rep.values
    assert "pulse 2" in rep.missing["t_restart_us"]


def test_enable_no_pulse():
    rep = run("enable", case("enable", "no_pulse"))
    assert rep.values == {} and "no EN-low pulse" in rep.missing["t_restart_us"]


def test_xloop_low_frequency_angle():
    """A sweep that starts at the dominant pole, with T(f_min) at -45 deg, gives no margin."""
    rep = run("xloop", case("xloop", "low_angle"))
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


def test_spice_vector_names_are_accepted():
    """A deck that writes v(clk) instead of a let-vector named clk reads the same."""
    v = run("supply", case("supply", "spice_names")).values
    assert v["f33_mhz"] == pytest.approx(1.0, rel=1e-7)


# ---------------------------------------------------------------------------------------------
# Inputs that must fail loudly


def bad_osc(how, tmp_path):
    """The exact osc record broken one way; "missing" is an empty folder."""
    if how == "missing":
        return tmp_path
    folder = case("osc", f"bad_{how}")
    assert (folder / "osc.dat").is_file()
    return folder


@pytest.mark.parametrize("how", ["missing", *BAD])
def test_bad_osc_file_raises(tmp_path, how):
    with pytest.raises(InputError):
        run("osc", bad_osc(how, tmp_path))


@pytest.mark.parametrize("how", ["missing", *BAD])
def test_bad_osc_file_cli_exits_nonzero(tmp_path, how):
    r = cli("osc", bad_osc(how, tmp_path))
    assert r.returncode != 0
    assert r.stdout == "" and "error" in r.stderr


@pytest.mark.parametrize("kind,opts", [("supply", {}), ("startup", {}), ("xstart", WIN),
                                       ("xloop", {}), ("enable", {})])
def test_missing_file_each_kind(tmp_path, kind, opts):
    with pytest.raises(InputError, match="not found"):
        run(kind, tmp_path, **opts)


def test_startup_garbled_raises():
    with pytest.raises(InputError):
        run("startup", case("startup", "bad_nan"))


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


def test_cli_osc_happy_path():
    r = cli("osc", case("osc", "exact"))
    assert r.returncode == 0, r.stderr
    figs = parse(r.stdout)
    assert figs["freq_mhz"] == pytest.approx(1.0, rel=1e-7)
    assert figs["duty_pct"] == pytest.approx(45.0, abs=1e-5)


def test_cli_uses_signoff_dir():
    folder = case("xstart", "normal")
    r = cli("xstart", folder, "--imin", 0.8e-6, "--imax", 1.25e-6,
            env={"SIGNOFF_DIR": str(folder)}, folder_arg=False)
    assert r.returncode == 0, r.stderr
    assert "t_start_us" in parse(r.stdout)


def test_cli_without_folder_is_an_error():
    r = cli("osc", case("osc", "exact"), folder_arg=False)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_cli_missing_figure_is_a_measured_outcome():
    """-T of a0 = 1000 with one pole at 1 kHz."""
    r = cli("xloop", case("xloop", "inverted_one_pole"))
    assert r.returncode == 0, r.stderr
    assert "# no pm_deg:" in r.stdout and "pm_deg" not in parse(r.stdout)
    assert parse(r.stdout)["dc_gain_sign"] == -1.0
