# ==============================================================================
# curves.py   datasheet curves from sweeps and sign-off runs
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from presco.measure import N_PERIODS, settled_clock  # noqa: E402
from presco.wave import InputError, cell_sources, mean_over, read_table, window  # noqa: E402

SWEEP_COLUMNS = ["corner", "temp_c", "g_us", "gh_us", "vl_mv", "c1_pf", "c2_pf",
                 "model_freq_mhz", "freq_mhz"]
SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_TEMPS = list(range(-20, 90, 5))                    # C; the model's 5 C grid
SWEEP_TEMPS = sorted(set(MODEL_TEMPS) | {27})            # C; 27 carries the typical point
TRANSISTOR_TEMPS = [-20, 27, 85]                         # C
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VDD_POINTS = [3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6]          # V
SAMPLES = 30
GRID_PER_PERIOD = 1000                                   # supply current resampling

BAND = (0.95, 1.05)          # MHz, typical row and stretch row
LIMITS = (0.855, 1.155)      # MHz, freq_min and freq_max
SUPPLY_WINDOW = 0.015        # supply row, about f(3.3 V)
AMP_TARGET = 0.1             # V, V1 peak about VREFF (DR3)
TOP = "presco_top"           # the top cell, extracted flat in signoff/top.toml

COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d5c", "ff_hot": "#c8412b"}
WIDTH, HEIGHT, DPI = 6.4, 3.8, 110


# ---------------------------------------------------------------------------------------------
# Reading


def number(text, where):
    """A finite float, or InputError naming where it came from."""
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise InputError(f"{path}: cannot read: {err}") from err


def read_sweep(path):
    """The model sweep: (generator line, {corner: {temp: (model MHz or None, transistor MHz or
    None)}}); the model's cells may be empty only off its 5 C grid."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("# ").strip():
        raise InputError(f"{path}: first line must be a comment naming the generator")
    generator = lines[0].lstrip("# ").strip()
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != SWEEP_COLUMNS:
        got = ",".join(rows[0]) if rows else "nothing"
        raise InputError(f"{path}: columns are '{got}', expected '{','.join(SWEEP_COLUMNS)}'")

    out = {c: {} for c in SWEEP_CORNERS}
    for lineno, row in enumerate(rows[1:], 3):
        where = f"{path}:{lineno}"
        if len(row) != len(SWEEP_COLUMNS):
            raise InputError(f"{where}: {len(row)} fields, {len(SWEEP_COLUMNS)} expected")
        field = dict(zip(SWEEP_COLUMNS, row))
        corner = field["corner"]
        if corner not in out:
            raise InputError(f"{where}: unknown corner '{corner}'")
        temp = number(field["temp_c"], where)
        if temp not in SWEEP_TEMPS:
            raise InputError(f"{where}: temperature {temp:g} C is not on the sweep's grid")
        temp = int(temp)
        if temp in out[corner]:
            raise InputError(f"{where}: {corner} at {temp} C appears twice")
        # 27 C lies off the model's grid: its row holds the transistor point alone
        if temp not in MODEL_TEMPS and not any(field[n].strip() for n in SWEEP_COLUMNS[2:8]):
            model = None
        else:
            for name in SWEEP_COLUMNS[2:8]:
                number(field[name], f"{where} {name}")
            model = number(field["model_freq_mhz"], f"{where} model_freq_mhz")
        transistor = field["freq_mhz"].strip()
        transistor = number(transistor, f"{where} freq_mhz") if transistor else None
        out[corner][temp] = (model, transistor)

    for corner, points in out.items():
        missing = [t for t in SWEEP_TEMPS if t not in points]
        if missing:
            raise InputError(f"{path}: {corner} lacks {', '.join(map(str, missing))} C")
        hollow = [t for t in TRANSISTOR_TEMPS if points[t][1] is None]
        if hollow:
            raise InputError(f"{path}: {corner} has no transistor frequency at "
                             f"{', '.join(map(str, hollow))} C")
    return generator, out


def read_figures(path):
    """A bench's printed figures, `name = number` lines, as a dict.

    Lines starting with '#' (a figure left out, with its reason) are kept apart. A name printed
    twice, or any other line, is an error.
    """
    figures, missing = {}, []
    for lineno, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            missing.append(line)
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise InputError(f"{path}:{lineno}: not a figure: '{line}'")
        name = m.group(1)
        if name in figures:
            raise InputError(f"{path}:{lineno}: {name} printed twice")
        figures[name] = number(m.group(2), f"{path}:{lineno}")
    return figures, missing


def figure(path, name):
    """One figure from a post.log, or InputError with the reason the bench gave."""
    figures, missing = read_figures(path)
    if name not in figures:
        why = [m for m in missing if f" {name}:" in m]
        raise InputError(f"{path}: no {name}" + (f" ({why[0]})" if why else ""))
    return figures[name]


def printed(path, name):
    """One figure that a deck printed into its ngspice log among other lines."""
    hits = []
    for lineno, line in enumerate(read_text(path).splitlines(), 1):
        if re.match(rf"\s*{name}\b", line):
            m = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
            if not m:
                raise InputError(f"{path}:{lineno}: garbled line '{line}'")
            hits.append(number(m.group(1), f"{path}:{lineno}"))
    if len(hits) != 1:
        raise InputError(f"{path}: {name} printed {len(hits)} times, once expected")
    return hits[0]


def read_values(path):
    """signoff's values.csv as a list of (row, where, value, unit, netlist)."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise InputError(f"{path}: header is not '{','.join(VALUES_HEADER)}'")
    out = []
    for lineno, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise InputError(f"{path}:{lineno}: {len(row)} fields, {len(VALUES_HEADER)} expected")
        out.append((row[0], row[1], number(row[2], f"{path}:{lineno}"), row[3], row[4]))
    if not out:
        raise InputError(f"{path}: no rows")
    return out


def value(values, row, where, path):
    hits = [v for r, w, v, _, _ in values if r == row and w == where]
    if len(hits) != 1:
        raise InputError(f"{path}: {len(hits)} values of row {row} at '{where}', one expected")
    return hits[0]


def run_point(folder):
    """(process corner name, vdd, temp) of a run folder, from its deck."""
    deck = read_text(Path(folder) / "run.sp")
    title = re.match(r"\* run at (\w+),", deck)
    vdd = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    temp = re.search(r"^\.temp (\S+)", deck, re.M)
    if not (title and vdd and temp):
        raise InputError(f"{folder}/run.sp: no corner title, .param vdd or .temp")
    return title.group(1), number(vdd.group(1), f"{folder}/run.sp vdd"), \
        number(temp.group(1), f"{folder}/run.sp temp")


def netlist_source(folder):
    """Which cells a run simulated from their layout, read from its cells.spice headers."""
    cells = cell_sources(Path(folder) / "cells.spice")
    drawn = [cell for cell, extracted in cells.items() if extracted]
    if not drawn:
        return "every block from its schematic"
    if drawn == [TOP]:
        return f"the flat {TOP} layout extracted (C only)"
    if len(drawn) == len(cells):
        return f"every cell extracted (C only): {', '.join(drawn)}"
    return f"{', '.join(drawn)} extracted (C only), other blocks schematic"


def supply_ramp(folder):
    """Rise time in s of the deck's VDD ramp from 0 V, `VDD vdd 0 PWL(0 0 T {vdd})`."""
    deck = read_text(Path(folder) / "run.sp")
    m = re.search(r"^VDD vdd 0 PWL\(0 0 (\S+) \{vdd\}\)", deck, re.M)
    if not m:
        raise InputError(f"{folder}/run.sp: no VDD ramp PWL(0 0 T {{vdd}})")
    text = m.group(1)
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}.get(text[-1], None)
    if scale is None:
        raise InputError(f"{folder}/run.sp: ramp time '{text}' is not in us, ns or ms")
    return number(text[:-1], f"{folder}/run.sp ramp") * scale


# ---------------------------------------------------------------------------------------------
# Data sets


def vdd_points(folder):
    """Frequency against VDD at tt, 27 C, from a `signoff sim ... osc --at vdd=...` folder."""
    runs = sorted(p for p in (Path(folder) / "spec" / "osc").glob("*") if p.is_dir())
    if not runs:
        raise InputError(f"{folder}/spec/osc: no run folders")
    points = {}
    for run in runs:
        corner, vdd, temp = run_point(run)
        if corner != "tt" or temp != 27:
            raise InputError(f"{run}: run at {corner}, {temp:g} C; tt at 27 C expected")
        points[round(vdd, 3)] = figure(run / "post.log", "freq_mhz")
    if sorted(points) != VDD_POINTS:
        raise InputError(f"{folder}: supply points {sorted(points)}, expected {VDD_POINTS}")
    return np.array(VDD_POINTS), np.array([points[v] for v in VDD_POINTS]), \
        netlist_source(runs[0])


def mismatch_samples(spec, corner):
    """The 30 frequency samples of a corner from a sign-off run's spec folder.

    values.csv keeps only their sigma/mean, so the samples come from each run's post.log, and
    their sigma/mean must agree with the row in values.csv.
    """
    spec = Path(spec)
    freqs = np.array([figure(spec / "osc" / f"{corner}_sample_{k}" / "post.log", "freq_mhz")
                      for k in range(1, SAMPLES + 1)])
    extra = spec / "osc" / f"{corner}_sample_{SAMPLES + 1}"
    if extra.exists():
        raise InputError(f"{extra}: more than {SAMPLES} samples")
    row = "sigma" if corner == "tt" else "sigma_" + corner.split("_")[1]
    where = f"{corner}, sigma/mean of {SAMPLES} samples"
    recorded = value(read_values(spec / "values.csv"), row, where, spec / "values.csv")
    spread = freqs.std(ddof=1) / freqs.mean()
    if abs(spread - recorded) > 1e-6 * recorded:
        raise InputError(f"{spec}: the samples give sigma/mean {spread:.6g}, values.csv "
                         f"{recorded:.6g}: not the same run")
    return freqs


def supply_current(t, idd, clk, vdd):
    """Supply current over the settled clock window: mean, peak, the means with CLK high and
    low, and the amplitude of its component at the clock frequency, all in A.

    The simulator's steps are uneven, so the window is resampled on an even grid before the
    means and the first Fourier coefficient are taken over its whole periods.
    """
    w = settled_clock(t, vdd, clk)
    if isinstance(w, str):
        raise InputError(f"no settled clock window: {w}")
    r, _, v = w
    a, b = float(r[0]), float(r[-1])
    grid_t = np.linspace(a, b, N_PERIODS * GRID_PER_PERIOD, endpoint=False)
    current = np.interp(grid_t, t, idd)
    high = np.interp(grid_t, t, clk) > v / 2
    if high.all() or not high.any():
        raise InputError("CLK does not cross half the supply in the settled window")
    first = 2 * np.mean(current * np.exp(-2j * np.pi * N_PERIODS * (grid_t - a) / (b - a)))
    return {"mean": mean_over(t, idd, a, b), "peak": float(window(t, idd, a, b)[1].max()),
            "clk_high": float(current[high].mean()), "clk_low": float(current[~high].mean()),
            "first": float(abs(first)), "freq": N_PERIODS / (b - a), "start": a}

def cv_points(path):
    """(volts, pF) from the mcap bench's `cv V V C pF` lines."""
    points = []
    for lineno, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("cv"):
            continue
        m = re.fullmatch(r"cv (\S+) V (\S+) pF\s*", line)
        if not m:
            raise InputError(f"{path}:{lineno}: garbled C-V line '{line}'")
        points.append((number(m.group(1), f"{path}:{lineno}"),
                       number(m.group(2), f"{path}:{lineno}")))
    if len(points) < 3:
        raise InputError(f"{path}: {len(points)} C-V points")
    v, c = np.array(points).T
    if (np.diff(v) <= 0).any():
        raise InputError(f"{path}: C-V voltages do not rise")
    return v, c


# ---------------------------------------------------------------------------------------------
# Plotting


def new_figure(height=HEIGHT, rows=1, sharex=False):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, height), dpi=DPI, sharex=sharex)
    return fig, axes


def finish(fig, path, caption, kind):
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="#444444", ha="left", va="bottom",
             wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={
        "Software": f"python3 -m presco.curves {kind} (make curves)",
        "Description": f"Generated by presco.curves. {caption}"})
    plt.close(fig)
    print(f"wrote {path} ({Path(path).stat().st_size} bytes)")


def grid(ax):
    ax.grid(True, color="#dddddd", linewidth=0.6)
    ax.tick_params(labelsize=8)


def plot_sweep(csv_path, png, label):
    generator, data = read_sweep(csv_path)
    fig, ax = new_figure()
    ax.axhspan(*BAND, color="#e8f0e0", zorder=0, label="0.95-1.05 MHz")
    for limit in LIMITS:
        ax.axhline(limit, color="#888888", linestyle="--", linewidth=0.9)
    ax.text(-20, LIMITS[0] + 0.004, "freq_min 0.855 MHz", fontsize=7, color="#666666")
    ax.text(-20, LIMITS[1] - 0.012, "freq_max 1.155 MHz", fontsize=7, color="#666666")
    for corner in SWEEP_CORNERS:
        temps = np.array([t for t, (m, _) in sorted(data[corner].items()) if m is not None])
        model = np.array([data[corner][t][0] for t in temps])
        colour = COLOURS[corner]
        ax.plot(temps, model, color=colour, linewidth=1.4, label=f"{corner} model")
        marks = [(t, f) for t, (_, f) in sorted(data[corner].items()) if f is not None]
        ax.plot(*zip(*marks), "o", color=colour, markersize=5, markerfacecolor="white",
                label=f"{corner} transistors")
    ax.set_xlabel("temperature (C)", fontsize=9)
    ax.set_ylabel("frequency (MHz)", fontsize=9)
    ax.set_xlim(-25, 90)
    ax.set_ylim(0.83, 1.18)
    ax.legend(fontsize=7, ncol=2, loc="upper right", frameon=False)
    grid(ax)
    finish(fig, png, f"Lines: Verilog-A model; markers: transistor runs. {label}. "
                     f"Data: {Path(csv_path).name} ({generator}).", "sweep")


def plot_vdd(folder, png, label):
    vdd, freq, source = vdd_points(folder)
    f33 = freq[VDD_POINTS.index(3.3)]
    change = 100 * (freq.max() - freq.min()) / f33
    fig, ax = new_figure()
    ax.axhspan(f33 * (1 - SUPPLY_WINDOW), f33 * (1 + SUPPLY_WINDOW), color="#e8f0e0", zorder=0,
               label="f(3.3 V) +- 1.5 %")
    ax.plot(vdd, freq, "o-", color=COLOURS["tt"], markersize=4, linewidth=1.2,
            label="tt, 27 C")
    ax.text(0.02, 0.05, f"change 3.0-3.6 V: {change:.3f} % of f(3.3 V) = {f33:.4f} MHz",
            transform=ax.transAxes, fontsize=8)
    ax.set_xlabel("VDD (V)", fontsize=9)
    ax.set_ylabel("frequency (MHz)", fontsize=9)
    ax.set_ylim(f33 * (1 - 2 * SUPPLY_WINDOW), f33 * (1 + 2 * SUPPLY_WINDOW))
    ax.legend(fontsize=7, loc="upper right", frameon=False)
    grid(ax)
    finish(fig, png, f"Transistors ({source}): osc bench, settled frequency. {label}.", "vdd")


def plot_startup(folder, png, label):
    """The startup bench's run: VDD, V1 - VREFF and CLK, with VDD's 3.0 V point and the
    start-up time that the bench printed."""
    folder = Path(folder)
    corner, vdd_set, temp = run_point(folder)
    ramp = supply_ramp(folder)
    d = read_table(folder / "startup.dat", ["vdd", "v1", "vreff", "clk"])
    t3 = figure(folder / "post.log", "t3_us")
    t_start = figure(folder / "post.log", "t_start_us")
    t = d["time"] * 1e6
    ready = t3 + t_start

    core = 1e3 * (d["v1"] - d["vreff"])
    fig, axes = new_figure(height=4.6, rows=3, sharex=True)
    traces = [(d["vdd"], "VDD (V)"), (core, "V1 - VREFF (mV)"), (d["clk"], "CLK (V)")]
    for ax, (y, name) in zip(axes, traces):
        ax.plot(t, y, color=COLOURS["tt"], linewidth=0.6)
        ax.axvspan(t3, ready, color="#e8f0e0", zorder=0)
        ax.axvline(t3, color="#888888", linewidth=0.9, linestyle="--")
        ax.axvline(ready, color="#2a9d5c", linewidth=1.0)
        ax.set_ylabel(name, fontsize=8)
        grid(ax)
    axes[0].text(ready, 0.3, f" t_start {t_start:.2f} us from VDD = 3.0 V\n"
                             f" (core at 90 % amplitude, CLK toggling)",
                 fontsize=7, color="#2a9d5c")

    # Clip the core trace to its final swing, because VREFF lags V1 while the bias starts
    # and the difference then peaks near 1.7 V, which would flatten the oscillation.
    settled = core[t >= ready]
    reach = 2.5 * max(abs(settled.min()), abs(settled.max()))
    if core.max() > reach or core.min() < -reach:
        axes[1].set_ylim(-reach, reach)
        k = int(np.argmax(np.abs(core)))
        axes[1].text(t[k], 0.8 * reach, f" clipped: {core[k]:.0f} mV at {t[k]:.1f} us",
                     fontsize=7, va="top")
    axes[-1].set_xlabel("time (us)", fontsize=9)
    axes[-1].set_xlim(t[0], t[-1])
    print(f"startup t3 {t3:.3f} us, t_start {t_start:.3f} us")
    finish(fig, png, f"Transistors ({netlist_source(folder)}): startup bench at {corner}, "
                     f"{vdd_set:g} V, {temp:g} C, {ramp * 1e6:g} us supply ramp from 0 V. "
                     f"{label}.", "startup")


def plot_idd(folder, png, label):
    folder = Path(folder)
    corner, vdd_set, temp = run_point(folder)
    d = read_table(folder / "osc.dat", ["vdd", "clk", "idd"])
    s = supply_current(d["time"], d["idd"], d["clk"], d["vdd"])
    first_edge = s["start"] - 0.1 / s["freq"]
    keep = (d["time"] >= first_edge) & (d["time"] <= first_edge + 2 / s["freq"])
    t = (d["time"][keep] - s["start"]) * 1e6
    fig, axes = new_figure(height=4.0, rows=2, sharex=True)
    axes[0].plot(t, d["idd"][keep] * 1e6, color=COLOURS["tt"], linewidth=0.8)
    axes[0].axhline(s["mean"] * 1e6, color="black", linewidth=0.9, linestyle="--")
    axes[0].set_title(f"mean {s['mean'] * 1e6:.2f} uA, peak {s['peak'] * 1e6:.1f} uA, "
                      f"CLK high {s['clk_high'] * 1e6:.1f} uA, CLK low {s['clk_low'] * 1e6:.1f} uA, "
                      f"{s['freq'] / 1e6:.3f} MHz component {s['first'] * 1e6:.2f} uA peak",
                      fontsize=7.5)
    axes[0].set_ylabel("IDD (uA)", fontsize=8)
    axes[1].plot(t, d["clk"][keep], color=COLOURS["ss_cold"], linewidth=0.8)
    axes[1].set_ylabel("CLK (V)", fontsize=8)
    axes[-1].set_xlabel("time from a rising CLK edge (us)", fontsize=9)
    for ax in axes:
        grid(ax)
    print(f"idd mean {s['mean'] * 1e6:.3f} uA, peak {s['peak'] * 1e6:.2f} uA, clk_high "
          f"{s['clk_high'] * 1e6:.2f} uA, clk_low {s['clk_low'] * 1e6:.2f} uA, first "
          f"{s['first'] * 1e6:.3f} uA at {s['freq'] / 1e6:.5f} MHz")
    finish(fig, png, f"Transistors ({netlist_source(folder)}): osc bench at {corner}, "
                     f"{vdd_set:g} V, {temp:g} C, two settled periods. {label}.", "idd")


def plot_mismatch(spec, png, label):
    spec = Path(spec)
    fig, axes = new_figure(height=4.4, rows=2, sharex=True)
    everything = {c: mismatch_samples(spec, c) for c in ("tt", "ss_cold")}
    lo = min(f.min() for f in everything.values())
    hi = max(f.max() for f in everything.values())
    bins = np.linspace(np.floor(lo * 200) / 200, np.ceil(hi * 200) / 200, 21)
    for ax, (corner, freqs) in zip(axes, everything.items()):
        mean, sigma = freqs.mean(), freqs.std(ddof=1)
        ax.hist(freqs, bins=bins, color=COLOURS[corner], alpha=0.8, edgecolor="white")
        ax.axvline(mean, color="black", linewidth=1.0)
        for k in (-1, 1):
            ax.axvline(mean + k * sigma, color="black", linewidth=0.8, linestyle="--")
        _, vdd, temp = run_point(spec / "osc" / f"{corner}_sample_1")
        ax.text(0.02, 0.95, f"{corner} ({vdd:g} V, {temp:g} C): {SAMPLES} samples, "
                            f"mean {mean:.4f} MHz, sigma {1e3 * sigma:.1f} kHz "
                            f"({100 * sigma / mean:.2f} %)",
                transform=ax.transAxes, fontsize=8, va="top",
                bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
        ax.set_ylabel("samples", fontsize=8)
        grid(ax)
    axes[-1].set_xlabel("frequency (MHz)", fontsize=9)
    source = netlist_source(spec / "osc" / "tt_sample_1")
    finish(fig, png, f"Transistors ({source}): osc bench, mismatch seeds 1-{SAMPLES}; "
                     f"solid line mean, dashed mean +- sigma. {label}.", "mismatch")


def plot_cv(mcap_log, spec, png, label, spec_label):
    spec = Path(spec)
    v, c = cv_points(mcap_log)
    vreff = printed(spec / "sce" / "tt" / "run.log", "vreff_mv") / 1e3
    values = read_values(spec / "values.csv")
    amp = value(values, "amp", "tt temp=27", spec / "values.csv") / 1e3
    fig, ax = new_figure()
    ax.axvspan(vreff - AMP_TARGET, vreff + AMP_TARGET, color="#e8f0e0", zorder=0,
               label="VREFF +- 100 mV")
    for k in (-1, 1):
        ax.axvline(vreff + k * amp, color=COLOURS["ff_hot"], linestyle="--", linewidth=0.9,
                   label="V1 peak at tt, 27 C" if k < 0 else None)
    ax.axvline(vreff, color="black", linewidth=1.0, label=f"VREFF {1e3 * vreff:.0f} mV")
    ax.plot(v, c, "o-", color=COLOURS["tt"], markersize=3, linewidth=1.2,
            label="presco_mcap")
    ax.set_xlabel("gate voltage TOP (V)", fontsize=9)
    ax.set_ylabel("capacitance at 1 MHz (pF)", fontsize=9)
    ax.set_ylim(0, None)
    ax.legend(fontsize=7, loc="lower right", frameon=False)
    grid(ax)
    folder = Path(mcap_log).parent
    corner, _, temp = run_point(folder)
    source = netlist_source(folder)
    cell = ("presco_mcap schematic" if source == "every block from its schematic"
            else f"presco_mcap ({source})")
    finish(fig, png, f"{cell}: mcap bench at {corner}, {temp:g} C, small-signal C. {label}. "
                     f"VREFF (sce bench, tt) and V1 half peak-to-peak (row amp, tt, 27 C): "
                     f"{spec_label}.", "cv")


# ---------------------------------------------------------------------------------------------
# Command line


def parser():
    p = argparse.ArgumentParser(prog="python3 -m presco.curves",
                                description="PRESCO datasheet curves (PNG)")
    sub = p.add_subparsers(dest="kind", required=True, metavar="KIND")

    def kind(name, text, *inputs):
        s = sub.add_parser(name, help=text)
        for arg, helptext in inputs:
            s.add_argument(arg, help=helptext)
        s.add_argument("png", help="picture to write")
        s.add_argument("--run", required=True, help="the run that made the data, for the caption")
        return s

    kind("sweep", "model frequency against temperature with transistor points",
         ("csv", "the sweep's CSV"))
    kind("vdd", "frequency against VDD at tt, 27 C",
         ("folder", "signoff sim --out folder of the osc runs at 3.0 to 3.6 V"))
    kind("startup", "start-up waveform of one startup run",
         ("folder", "one startup run folder (startup.dat, post.log, run.sp, cells.spice)"))
    kind("idd", "supply current over two settled periods of one osc run",
         ("folder", "one osc run folder (osc.dat, run.sp, cells.spice)"))
    kind("mismatch", "frequency histograms of the mismatch samples",
         ("spec", "a sign-off run's spec folder"))
    s = kind("cv", "C-V curve of the MOS capacitor",
             ("log", "the mcap bench's run.log"), ("spec", "a sign-off run's spec folder"))
    s.add_argument("--spec-run", required=True, help="the run of the spec folder, for the caption")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.kind == "sweep":
            plot_sweep(args.csv, args.png, args.run)
        elif args.kind == "vdd":
            plot_vdd(args.folder, args.png, args.run)
        elif args.kind == "startup":
            plot_startup(args.folder, args.png, args.run)
        elif args.kind == "idd":
            plot_idd(args.folder, args.png, args.run)
        elif args.kind == "mismatch":
            plot_mismatch(args.spec, args.png, args.run)
        else:
            plot_cv(args.log, args.spec, args.png, args.run, args.spec_run)
    except InputError as err:
        print(f"presco.curves {args.kind}: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
