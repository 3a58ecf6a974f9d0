# ==============================================================================
# measure.py   bench figures from the testbenches' waveform files
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from presco.wave import (InputError, edges, envelope_mean, first_reach, half_cycle_peaks,
                         last_entry, max_abs_over, mean_over, ptp_over, read_table, toggle_entry)

N_PERIODS = 20         # settled window, whole CLK periods
CLK_HYST = 0.1         # CLK edge band about vdd/2, fraction of vdd
CORE_HYST = 2e-3       # V; zero-crossing band of v1 - vreff
VDD_READY = 2.999      # V; DR1 start-up time counts from here
BAND = 0.9             # startup and enable amplitude band, fraction of final
XBAND = 0.1            # xstart current band about its final value
T_FINAL = 5e-6         # s; startup final window
T_FINAL_X = 2e-6       # s; xstart final window
T_REF = 2e-6           # s; enable reference before EN falls
DEAD_AMP = 10e-3       # V; dead-core amplitude
MIN_HALF_CYCLES = 4    # half-cycles that make an oscillation
LOOP_DC_ANGLE = 10.0   # deg; largest angle of T(f_min)
LOOP_MAX_STEP = 90.0   # deg; largest phase step that still unwraps
SETTLED = 0.1          # osc envelope band about its final value
N_FINAL_PEAKS = 4      # half-cycle peaks in the final envelope
# MST (1u/1u) still passes 0.74 nA at ff, 85 C with 250 mV on SU, 0.1 % of the extracted
# current, so below this level the start-up has let go.
SU_OFF = 0.25          # V


class Report:
    """Figures in print order, with a reason printed for each one that cannot be given."""

    def __init__(self):
        self.values = {}
        self.missing = {}
        self._lines = []

    def put(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise InputError(f"figure {name} came out as {value}")
        self.values[name] = value
        self._lines.append(f"{name} = {value:.10g}")

    def no(self, name, reason):
        self.missing[name] = reason
        self._lines.append(f"# no {name}: {reason}")

    def text(self):
        return "\n".join(self._lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Settled clock (osc, supply)


def settled_clock(t, vdd, clk):
    """(rises, falls, mean vdd) over the last N_PERIODS periods of CLK, or a reason string."""
    v = float(vdd[-1])
    if v <= 0:
        return f"VDD is {v:g} V at the end of the record"

    # The edge level is half the window's mean supply, so it takes a second pass.
    for _ in range(2):
        rises, falls = edges(t, clk, v / 2, CLK_HYST * v)
        if rises.size < N_PERIODS + 1:
            return f"{rises.size} rising edges of CLK, {N_PERIODS + 1} needed"
        r = rises[-N_PERIODS - 1:]
        v = mean_over(t, vdd, r[0], r[-1])
    idx = np.searchsorted(falls, r[:-1], "right")  # first fall after each rise
    if falls.size == 0 or (idx >= falls.size).any():
        return "CLK has no falling edge after its last rising edges"
    f = falls[idx]
    if (f >= r[1:]).any():
        return "CLK's falling edges do not interleave its rising edges"
    return r, f, v


def frequency(t, vdd, clk):
    w = settled_clock(t, vdd, clk)
    if isinstance(w, str):
        return w
    r = w[0]
    return N_PERIODS / (r[-1] - r[0])


def settled_envelope(t, core, window):
    """The clock window and the envelope's last entry into the settled band, or a reason string."""
    r = window[0]
    tp, ap = half_cycle_peaks(t, core, CORE_HYST)
    if tp.size < N_FINAL_PEAKS:
        return f"{tp.size} half-cycles of v1 - vreff in the record, {N_FINAL_PEAKS} needed"
    inside = (tp >= r[0]) & (tp <= r[-1])
    if np.sum(inside) < 2 * N_PERIODS - 2:
        return f"{np.sum(inside)} half-cycles of v1 - vreff in the clock window"

    # V1 swings unequally about VREFF, so each polarity keeps its own envelope.
    positive = np.interp(tp, t, core) > 0
    t_in = float(t[0])
    for side, name in ((positive, "positive"), (~positive, "negative")):
        final = float(np.mean(ap[side][-N_FINAL_PEAKS // 2:]))
        off = np.max(np.abs(ap[side & inside] / final - 1))
        if off > SETTLED:
            return (f"{name} core envelope {100 * off:.1f} % from its final {final * 1e3:.4g} mV "
                    f"in the window, more than {100 * SETTLED:g} %: not settled")
        entry = last_entry(tp[side], ap[side], (1 - SETTLED) * final, (1 + SETTLED) * final)
        t_in = max(t_in, entry)
    return (*window, t_in)


def measure_osc(folder):
    """Figures over the last 20 whole CLK periods, given only if the core envelope is settled."""
    d = read_table(folder / "osc.dat", ["vdd", "clk", "v1", "v2", "vreff", "pb", "idd", "su"])
    t = d["time"]
    rep = Report()
    w = settled_clock(t, d["vdd"], d["clk"])
    names = ["freq_mhz", "duty_pct", "swing_pct", "idd_ua", "amp_mv", "v12_mv", "pb_ripple_mv",
             "pb_period_mv", "vreff_ripple_mv", "su_mv"]
    if not isinstance(w, str):
        w = settled_envelope(t, d["v1"] - d["vreff"], w)
    if isinstance(w, str):
        for name in names:
            rep.no(name, f"no settled window: {w}")
        return rep
    r, f, vdd, t_in = w
    a, b = r[0], r[-1]
    rep.put("freq_mhz", N_PERIODS / (b - a) / 1e6)
    rep.put("duty_pct", 100 * np.sum(f - r[:-1]) / (b - a))
    rep.put("swing_pct", 100 * ptp_over(t, d["clk"], a, b) / vdd)
    rep.put("idd_ua", mean_over(t, d["idd"], a, b) * 1e6)
    rep.put("amp_mv", ptp_over(t, d["v1"] - d["vreff"], a, b) / 2 * 1e3)
    rep.put("v12_mv", ptp_over(t, d["v1"] - d["v2"], a, b) / 2 * 1e3)
    rep.put("pb_ripple_mv", ptp_over(t, d["pb"], a, b) * 1e3)
    # PB's kick at the clock rate: each period's own peak-to-peak, so that the slow drift of the
    # bias over the window does not count
    rep.put("pb_period_mv", np.mean([ptp_over(t, d["pb"], r[i], r[i + 1])
                                     for i in range(len(r) - 1)]) * 1e3)
    rep.put("vreff_ripple_mv", ptp_over(t, d["vreff"], a, b) * 1e3)
    rep.put("su_mv", max_abs_over(t, d["su"], a, b) * 1e3)
    rep.put("t_settle_us", t_in * 1e6)
    return rep


def measure_supply(folder):
    rep = Report()
    f = {}
    for tag in ("30", "33", "36"):
        d = read_table(folder / f"supply_{tag}.dat", ["vdd", "clk"])
        f[tag] = frequency(d["time"], d["vdd"], d["clk"])
        if isinstance(f[tag], str):
            rep.no(f"f{tag}_mhz", f"no settled window: {f[tag]}")
        else:
            rep.put(f"f{tag}_mhz", f[tag] / 1e6)
    bad = [tag for tag, v in f.items() if isinstance(v, str)]
    if bad:
        rep.no("fchange_pct", "no frequency at " + ", ".join(f"{int(b) / 10:.1f} V" for b in bad))
    else:
        rep.put("fchange_pct", 100 * (max(f.values()) - min(f.values())) / f["33"])
    return rep


# ---------------------------------------------------------------------------------------------
# Start-up (DR1)


def released(t, su, a, b, su_max, rep):
    v = max_abs_over(t, su, a, b)
    rep.put("su_end_mv", v * 1e3)
    if v > su_max:
        return [f"start-up gate at {v * 1e3:.4g} mV in the last {(b - a) * 1e6:g} us, "
                f"above {su_max * 1e3:g} mV: start-up has not let go"]
    return []


def measure_startup(folder, su_max):
    """DR1 start-up time max(0, t_ready - t3).

    t_ready opens the last stretch in which the core envelope holds 90 % of its final value and
    CLK toggles with no gap longer than two final periods.
    """
    d = read_table(folder / "startup.dat", ["vdd", "v1", "v2", "vreff", "clk", "su"])
    t, vdd = d["time"], d["vdd"]
    t_end = float(t[-1])
    if t_end - t[0] < 2 * T_FINAL:
        raise InputError(f"startup.dat: record of {(t_end - t[0]) * 1e6:g} us, "
                         f"at least {2 * T_FINAL * 1e6:g} us needed")
    a = t_end - T_FINAL
    rep = Report()
    why = []

    # supply
    t3 = first_reach(t, vdd, VDD_READY)
    if t3 is None:
        why.append(f"VDD never reaches {VDD_READY} V (highest {vdd.max():.4g} V)")
        rep.no("t3_us", why[-1])
    else:
        rep.put("t3_us", t3 * 1e6)

    # core amplitude
    tp, ap = half_cycle_peaks(t, d["v1"] - d["vreff"], CORE_HYST)
    t_amp = None
    n_end = int(np.sum(tp >= a))
    if n_end < MIN_HALF_CYCLES:
        why.append(f"v1 - vreff completes {n_end} half-cycles in the last "
                   f"{T_FINAL * 1e6:g} us: core not oscillating")
        rep.no("amp_final_mv", why[-1])
    else:
        amp = envelope_mean(tp, ap, a, t_end)
        rep.put("amp_final_mv", amp * 1e3)
        if amp < DEAD_AMP:
            why.append(f"final amplitude {amp * 1e3:.3g} mV below {DEAD_AMP * 1e3:g} mV: dead core")
        else:
            t_amp = last_entry(tp, ap, BAND * amp)
            if t_amp is None:
                why.append(f"amplitude below {BAND * 100:g} % of final at the last half-cycle")

    # clock
    v_end = mean_over(t, vdd, a, t_end)
    rises, falls = edges(t, d["clk"], v_end / 2, CLK_HYST * v_end)
    n_r, n_f = int(np.sum(rises >= a)), int(np.sum(falls >= a))
    t_tog = None
    if n_r == 0 or n_f == 0:
        why.append(f"CLK not toggling: {n_r} rising and {n_f} falling edges in the last "
                   f"{T_FINAL * 1e6:g} us")
    else:
        e = np.sort(np.concatenate((rises, falls)))
        e_end = e[e >= a]
        gap_max = 4 * np.mean(np.diff(e_end))  # two final periods
        t_tog = toggle_entry(e, t_end, gap_max)
        if t_tog is None:
            why.append("CLK stops before the end of the record")

    why += released(t, d["su"], a, t_end, su_max, rep)

    if t_amp is not None and t_tog is not None:
        t_ready = max(t_amp, t_tog)
        rep.put("t_ready_us", t_ready * 1e6)
    if why:
        rep.no("t_start_us", "; ".join(why))
    else:
        rep.put("t_start_us", max(0.0, t_ready - t3) * 1e6)
    return rep


def measure_xstart(folder, imin, imax, su_max):
    """DR1 on the extractor, with t_ready the last entry of ix into 10 % of its final value."""
    if not imin < imax:
        raise InputError(f"--imin {imin:g} A is not below --imax {imax:g} A")
    d = read_table(folder / "xstart.dat", ["vdd", "ix", "su"])
    t, ix = d["time"], d["ix"]
    t_end = float(t[-1])
    if t_end - t[0] < 2 * T_FINAL_X:
        raise InputError(f"xstart.dat: record of {(t_end - t[0]) * 1e6:g} us, "
                         f"at least {2 * T_FINAL_X * 1e6:g} us needed")
    a = t_end - T_FINAL_X
    rep = Report()
    why = []

    t3 = first_reach(t, d["vdd"], VDD_READY)
    if t3 is None:
        why.append(f"VDD never reaches {VDD_READY} V (highest {d['vdd'].max():.4g} V)")
    else:
        rep.put("t3_us", t3 * 1e6)

    i_fin = mean_over(t, ix, a, t_end)
    rep.put("ix_final_ua", i_fin * 1e6)
    if not imin <= i_fin <= imax:
        why.append(f"final current {i_fin * 1e6:.4g} uA outside the eq. 13 window "
                   f"[{imin * 1e6:g}, {imax * 1e6:g}] uA")
    why += released(t, d["su"], a, t_end, su_max, rep)

    span = XBAND * abs(i_fin)
    t_ready = last_entry(t, ix, i_fin - span, i_fin + span)
    if t_ready is None:
        why.append(f"ix outside {XBAND * 100:g} % of its final value at the end of the record")
    else:
        rep.put("t_ready_us", t_ready * 1e6)
    if why:
        rep.no("t_start_us", "; ".join(why))
    else:
        rep.put("t_start_us", max(0.0, t_ready - t3) * 1e6)
    return rep


# ---------------------------------------------------------------------------------------------
# Extractor loop (DR8)


def measure_xloop(folder):
    """DR8 phase margin, 180 deg plus the unwrapped phase of T at its one 0 dB crossing."""
    d = read_table(folder / "xloop.dat", ["t_re", "t_im"], axis="frequency")
    f = d["frequency"]
    T = d["t_re"] + 1j * d["t_im"]
    rep = Report()
    why = []
    mag = np.abs(T)
    if mag[0] == 0:
        rep.no("dc_gain_db", "T is zero at the lowest frequency")
        rep.no("dc_gain_sign", "T is zero at the lowest frequency")
        rep.no("pm_deg", "T is zero at the lowest frequency")
        return rep
    rep.put("dc_gain_db", 20 * math.log10(mag[0]))
    rep.put("dc_gain_sign", 1.0 if T[0].real > 0 else -1.0)
    angle0 = math.degrees(math.atan2(T[0].imag, T[0].real))
    if abs(angle0) >= LOOP_DC_ANGLE:
        why.append(f"T({f[0]:g} Hz) has angle {angle0:.1f} deg, not real and positive: "
                   "not negative feedback as written")

    # single downward 0 dB crossing, interpolated in log f
    db = 20 * np.log10(np.maximum(mag, 1e-300))
    above = db >= 0
    k = np.flatnonzero(above[:-1] != above[1:])
    if k.size == 0:
        why.append("no 0 dB crossing of |T| (|T| stays " + ("above" if above[0] else "below")
                   + " 1 over the sweep)")
    else:
        i = int(k[0])
        lf = np.log10(f)
        u = (0 - db[i]) / (db[i + 1] - db[i])
        f_u = 10 ** (lf[i] + u * (lf[i + 1] - lf[i]))
        rep.put("ugf_hz", f_u)
        if k.size > 1:
            why.append(f"{k.size} 0 dB crossings of |T| (first at {f_u:.4g} Hz)")
        elif not above[i]:
            why.append(f"|T| crosses 0 dB upwards at {f_u:.4g} Hz")
        ph = np.degrees(np.unwrap(np.angle(T)))
        step = np.max(np.abs(np.diff(ph[:i + 2])))
        if step > LOOP_MAX_STEP:
            why.append(f"phase steps {step:.0f} deg between adjacent points below the crossing: "
                       "frequency grid too coarse to unwrap")
        if not why:
            rep.put("pm_deg", 180 + ph[i] + u * (ph[i + 1] - ph[i]))
    if why:
        rep.no("pm_deg", "; ".join(why))
    return rep


# ---------------------------------------------------------------------------------------------
# Enable restart (DR6)


def measure_enable(folder):
    """Worst restart after the EN-low pulses, and the off current."""
    d = read_table(folder / "enable.dat", ["vdd", "en", "v1", "vreff", "clk", "idd"])
    t, vdd = d["time"], d["vdd"]
    t_end = float(t[-1])
    rep = Report()
    en_rise, en_fall = edges(t, d["en"] - vdd / 2, 0.0, 0.05 * float(vdd.max()))
    pulses = [(f, next((r for r in en_rise if r > f), None)) for f in en_fall]
    if not pulses:
        rep.no("t_restart_us", "no EN-low pulse in the record")
        rep.no("ioff_ua", "no EN-low pulse in the record")
        return rep

    tp, ap = half_cycle_peaks(t, d["v1"] - d["vreff"], CORE_HYST)
    v_run = float(np.median(vdd))
    c_rise, c_fall = edges(t, d["clk"], v_run / 2, CLK_HYST * v_run)
    ce = np.sort(np.concatenate((c_rise, c_fall)))

    # restart after each pulse, against the amplitude before EN fell
    restart, why = {}, {}
    for k, (f, r) in enumerate(pulses, 1):
        name = f"t_restart{k}_us"
        pre = ap[(tp >= f - T_REF) & (tp < f)]
        ce_pre = ce[(ce >= f - T_FINAL) & (ce < f)]
        if r is None:
            why[k] = "EN still low at the end of the record"
        elif pre.size < MIN_HALF_CYCLES - 1 or pre.mean() < DEAD_AMP:
            why[k] = (f"core not running in the {T_REF * 1e6:g} us before EN falls "
                      f"at {f * 1e6:.4g} us")
        elif ce_pre.size < 2:
            why[k] = f"CLK not toggling before EN falls at {f * 1e6:.4g} us"
        else:
            stop = next((g for g in en_fall if g > r), t_end)
            sel = (tp > r) & (tp <= stop)
            t_amp = last_entry(tp[sel], ap[sel], BAND * pre.mean()) if sel.any() else None
            t_tog = toggle_entry(ce[(ce > r) & (ce <= stop)], stop, 4 * np.mean(np.diff(ce_pre)))
            if t_amp is None:
                why[k] = (f"core amplitude does not return to {BAND * 100:g} % of "
                          f"{pre.mean() * 1e3:.3g} mV after EN rises at {r * 1e6:.4g} us")
            elif t_tog is None:
                why[k] = f"CLK does not toggle again after EN rises at {r * 1e6:.4g} us"
            else:
                restart[k] = max(t_amp, t_tog) - r
        if k in restart:
            rep.put(name, restart[k] * 1e6)
        else:
            rep.no(name, why[k])
    if why:
        rep.no("t_restart_us", "; ".join(f"pulse {k}: {w}" for k, w in why.items()))
    else:
        rep.put("t_restart_us", max(restart.values()) * 1e6)

    # off current over the second half of the longest pulse
    f, r = max(pulses, key=lambda p: (p[1] if p[1] is not None else t_end) - p[0])
    r = t_end if r is None else r
    rep.put("ioff_ua", mean_over(t, d["idd"], (f + r) / 2, r) * 1e6)
    return rep


# ---------------------------------------------------------------------------------------------
# Command line


def parser():
    p = argparse.ArgumentParser(prog="python3 -m presco.measure",
                                description="PRESCO bench figures (post of the bench decks)")
    sub = p.add_subparsers(dest="kind", required=True, metavar="KIND")

    def kind(name, text):
        s = sub.add_parser(name, help=text)
        s.add_argument("--dir", help="folder holding the deck's output (default $SIGNOFF_DIR)")
        return s

    kind("osc", "settled clock: freq, duty, swing, idd, amplitudes, ripples")
    kind("supply", "frequency at 3.0, 3.3 and 3.6 V and its largest change")
    s = kind("startup", "DR1 start-up time of the whole circuit")
    s.add_argument("--su-max", type=float, default=SU_OFF, metavar="V",
                   help=f"start-up gate voltage allowed at the end (default {SU_OFF} V)")
    s = kind("xstart", "DR1 start-up time of the extractor")
    s.add_argument("--imin", type=float, required=True, metavar="A",
                   help="lowest final extracted current that eq. 13 allows")
    s.add_argument("--imax", type=float, required=True, metavar="A",
                   help="highest final extracted current that eq. 13 allows")
    s.add_argument("--su-max", type=float, default=SU_OFF, metavar="V",
                   help=f"start-up gate voltage allowed at the end (default {SU_OFF} V)")
    kind("xloop", "DR8 phase margin of the extractor's loop")
    kind("enable", "restart after EN-low pulses, and the off current")
    return p


def run(kind, folder, **opt):
    folder = Path(folder)
    if kind == "osc":
        return measure_osc(folder)
    if kind == "supply":
        return measure_supply(folder)
    if kind == "startup":
        return measure_startup(folder, opt.get("su_max", SU_OFF))
    if kind == "xstart":
        return measure_xstart(folder, opt["imin"], opt["imax"], opt.get("su_max", SU_OFF))
    if kind == "xloop":
        return measure_xloop(folder)
    if kind == "enable":
        return measure_enable(folder)
    raise ValueError(f"unknown kind {kind}")


def main(argv=None):
    args = parser().parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("presco.measure: error: no --dir and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not Path(folder).is_dir():
        print(f"presco.measure: error: {folder} is not a folder", file=sys.stderr)
        return 2
    opt = {k: v for k, v in vars(args).items() if k not in ("kind", "dir")}
    try:
        rep = run(args.kind, folder, **opt)
    except InputError as err:
        print(f"presco.measure {args.kind}: error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(rep.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
