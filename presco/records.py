# ==============================================================================
# records.py   long model records and the period-jitter estimate
# ==============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from presco.model import INPUTS
from presco.wave import InputError, cell_sources, edges, read_table

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------------------------
# Record settings

CYCLES = 10000         # periods measured in every long record
T_SETTLE = 100e-6      # s; dropped at the start (the kick settles in a few microseconds)
T_SPARE = 50e-6        # s; run past the last measured period
MAX_STEP = 5e-9        # s; the records' largest time step (the fine record halves it)
V12_HYST = 5e-3        # V; V1 - V2 crossings of zero need a +-5 mV excursion
KICK = 0.15            # V; V1 at t = 0, near the limit cycle
SPECTRUM_CYCLES = 2000 # periods in the spectrum (the first of the measured window)
SAMPLES_PER_CYCLE = 64 # uniform resampling of the spectrum record
HARMONICS = 5          # highest harmonic reported
LOBE_BINS = 4          # half-width of the Blackman-Harris main lobe, in bins

# Noise replay. trrandom holds each gaussian draw for NOISE_STEP, which gives a one-sided
# density of 2 sigma^2 NOISE_STEP near DC (sinc^2, 0.1 % down at 1 MHz), so
# sigma = sqrt(S / (2 NOISE_STEP)).
NOISE_STEP = 20e-9     # s
F0 = 1e6               # Hz; the white level is read here
F_FLICKER = 1e3        # Hz; flicker level reported here
NOISE_SPAN = (10.0, 100e6)
VCH_MAX = 1e-3         # V; extractor unbalanced beyond this (its bias is then void)
NEGATIVE_MAX = 0.01    # negative contributions over the total at f0, before the density is void

PARAMETERS = {"g": ("g_us", 1e-6, "uS"), "gh": ("gh_us", 1e-6, "uS"),
              "vl": ("vl_mv", 1e-3, "mV"), "c1": ("c1_pf", 1e-12, "pF"),
              "c2": ("c2_pf", 1e-12, "pF"), "c12": ("c12_ff", 1e-15, "fF"),
              "c21": ("c21_ff", 1e-15, "fF")}
OTAS = {"a": "lin A on V1", "b": "lin B on V2", "n": "limiter on V1"}


class SimulationError(Exception):
    """ngspice failed, or left out what the deck should have written."""


# ---------------------------------------------------------------------------------------------
# Block parameters


def parameters_from_lines(text):
    """SI parameters (g, gh, vl, c1, c2, c12, c21) from the `blocks` bench's printed lines.

    Takes `g_us = 12.9` lines and the `blocks tt: g_us=12.9, ...` summary alike. A missing
    name, a name given twice with different values, or a value that is not finite and positive
    raises InputError.
    """
    found = {}
    number = r"([-+0-9.eE]+|nan|inf)"
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            continue
        for name, value in re.findall(r"\b(\w+)\s*=\s*" + number, line):
            if name not in {v[0] for v in PARAMETERS.values()}:
                continue
            try:
                v = float(value)
            except ValueError as err:
                raise InputError(f"{name}: not a number: {value}") from err
            if name in found and not math.isclose(found[name], v, rel_tol=1e-6):
                raise InputError(f"{name} given twice: {found[name]} and {v}")
            found[name] = v
    out = {}
    for key, (name, scale, _) in PARAMETERS.items():
        if name not in found:
            raise InputError(f"no {name} in the block parameters")
        out[key] = found[name] * scale
    return check_parameters(out)


def check_parameters(p):
    """The parameter dict as floats; its keys must be exactly those of PARAMETERS."""
    if set(p) != set(PARAMETERS):
        raise InputError(f"block parameters {sorted(p)}, expected {sorted(PARAMETERS)}")
    out = {k: float(p[k]) for k in PARAMETERS}
    for k, v in out.items():
        if not math.isfinite(v):
            raise InputError(f"block parameter {k} = {v} is not finite")
        # transfer capacitances may take either sign
        if k not in ("c12", "c21") and v <= 0:
            raise InputError(f"block parameter {k} = {v} is not positive")
    return out


# ---------------------------------------------------------------------------------------------
# Periods and spectrum


def rising_crossings(t, x, hyst=V12_HYST):
    """Interpolated times at which x rises through zero."""
    rises, _ = edges(t, x, 0.0, hyst)
    return rises


def period_stats(rises):
    """Mean period, its rms spread and the rms cycle-to-cycle difference, in s."""
    periods = np.diff(np.asarray(rises, float))
    if periods.size < 3:
        raise InputError(f"{periods.size} whole periods; at least 3 are needed")
    return {"periods": int(periods.size),
            "mean": float(periods.mean()),
            "sigma": float(periods.std(ddof=1)),
            "c2c": float(np.sqrt(np.mean(np.diff(periods) ** 2)))}


def blackman_harris(n):
    k = np.arange(n) * 2 * np.pi / n
    return (0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k)
            - 0.01168 * np.cos(3 * k))


def spectrum(t, x, rises, cycles, per_cycle=SAMPLES_PER_CYCLE):
    """Windowed spectrum of x over `cycles` whole periods from rises[0].

    x is resampled uniformly over exactly those periods, so harmonic k sits on bin
    k * cycles. Returns (frequency in Hz, power in dB about the fundamental, harmonics) where
    harmonics[k] is harmonic k in dBc, from the power summed over its main lobe.
    """
    if len(rises) < cycles + 1:
        raise InputError(f"{len(rises) - 1} whole periods for a {cycles}-period spectrum")
    a, b = float(rises[0]), float(rises[cycles])
    n = cycles * per_cycle
    grid = a + (b - a) * np.arange(n) / n
    y = np.interp(grid, t, x)
    y = (y - y.mean()) * blackman_harris(n)
    power = np.abs(np.fft.rfft(y)) ** 2
    freq = np.arange(power.size) * (1.0 / (b - a))

    def lobe(k):
        c = k * cycles
        return float(power[max(c - LOBE_BINS, 1):c + LOBE_BINS + 1].sum())

    top = per_cycle // 2 - 1
    fundamental = lobe(1)
    if fundamental <= 0:
        raise InputError("no power at the fundamental")
    harmonics = {k: 10 * math.log10(max(lobe(k), 1e-300) / fundamental)
                 for k in range(2, min(HARMONICS, top) + 1)}
    db = 10 * np.log10(np.maximum(power, 1e-300) / power.max())
    return freq, db, harmonics


# ---------------------------------------------------------------------------------------------
# Noise densities


def read_ascii_raw(path):
    """{name: array} from an ngspice ascii rawfile of real vectors (one plot)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    head = {}
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        head[key.strip()] = value.strip()
        k += 1
    try:
        n_vars = int(head["No. Variables"])
        n_points = int(head["No. Points"])
    except (KeyError, ValueError) as err:
        raise InputError(f"{path}: not an ngspice rawfile header") from err
    if head.get("Flags", "").split()[:1] != ["real"]:
        raise InputError(f"{path}: flags '{head.get('Flags')}', expected real")
    names = []
    for line in lines[k + 1:k + 1 + n_vars]:
        fields = line.split()
        if len(fields) < 2:
            raise InputError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
    body = lines[k + 1 + n_vars:]
    if len(names) != n_vars or not body or body[0].strip() != "Values:":
        raise InputError(f"{path}: variable list or 'Values:' missing")
    values = " ".join(body[1:]).split()
    if len(values) != n_points * (n_vars + 1):
        raise InputError(f"{path}: {len(values)} fields for {n_points} points of "
                         f"{n_vars} vectors (truncated?)")
    try:
        data = np.array(values, float).reshape(n_points, n_vars + 1)
    except ValueError as err:
        raise InputError(f"{path}: not a number: {err}") from err
    if not np.array_equal(data[:, 0], np.arange(n_points)):
        raise InputError(f"{path}: point indices out of order")
    return {name: data[:, i + 1] for i, name in enumerate(names)}


def density_at(freq, s, f):
    """s at f, interpolated in log f and log s."""
    if not freq[0] <= f <= freq[-1]:
        raise InputError(f"{f:g} Hz lies outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(s))))


def noise_summary(raw, output):
    """White level at F0, flicker level at F_FLICKER and the corner, from one noise plot.

    raw holds frequency, onoise_spectrum and each device's contribution (all squared, A^2/Hz
    through the 1 Ohm transresistance). The total must be finite and positive everywhere, and
    the negative contributions (the kit's trap with a fully-on device) must stay below
    NEGATIVE_MAX of it at F0. The corner is where the density falls to twice the F0 level.
    """
    freq = raw.get("frequency")
    total = raw.get("onoise_spectrum")
    if freq is None or total is None:
        raise InputError(f"{output}: no frequency or onoise_spectrum in the noise plot")
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise InputError(f"{output}: output noise not finite and positive "
                         f"(min {np.nanmin(total):g} A^2/Hz)")
    i0 = int(np.argmin(np.abs(np.log(freq / F0))))
    parts = {k: v for k, v in raw.items() if k.startswith("onoise_") and k != "onoise_spectrum"}
    bad = [k for k, v in parts.items() if not np.all(np.isfinite(v))]
    if bad:
        raise InputError(f"{output}: contributions not finite: {', '.join(bad[:5])}")
    negative = {k: float(v[i0]) for k, v in parts.items() if v[i0] < 0}
    share = -sum(negative.values()) / float(total[i0])
    if share > NEGATIVE_MAX:
        worst = sorted(negative, key=negative.get)[:3]
        raise InputError(f"{output}: negative contributions are {100 * share:.2g} % of the "
                         f"total at {F0:g} Hz ({', '.join(worst)})")
    white = density_at(freq, total, F0)
    low = freq < F0
    above = np.flatnonzero(low & (total >= 2 * white))
    if above.size == 0:
        corner = float(freq[0])
    else:
        j = int(above[-1])
        corner = float(np.exp(np.interp(math.log(2 * white), np.log(total[[j + 1, j]]),
                                        np.log(freq[[j + 1, j]]))))
    return {"white": white, "flicker": density_at(freq, total, F_FLICKER),
            "corner": corner, "negative_share": share}


def noise_sigma(density, step=NOISE_STEP):
    """Sigma of a held gaussian sequence of period `step` with one-sided density S."""
    return math.sqrt(density / (2 * step))


# ---------------------------------------------------------------------------------------------
# Decks


def include_line(var):
    path = os.environ.get(var)
    if not path:
        raise SimulationError(f"${var} is not set (run under signoff)")
    return f".include {path}"


def model_deck(p, t_stop, step, noise=None):
    """Deck of the model alone, kicked from V1 = KICK; noise = {a, b, n} sigmas in A."""
    lines = [
        "long record of the Van der Pol model",
        include_line("SIGNOFF_HEADER"),
        f".model vdp presco_vdp g={p['g']:.6e} gh={p['gh']:.6e} vl={p['vl']:.6e} "
        f"c1={p['c1']:.6e} c2={p['c2']:.6e} c12={p['c12']:.6e} c21={p['c21']:.6e}",
        "n1 v1 v2 0 vdp",
    ]
    if noise:
        lines += [
            f"ina 0 v1 dc 0 trrandom(2 {NOISE_STEP:.6e} 0 {noise['a']:.6e} 0)",
            f"inn 0 v1 dc 0 trrandom(2 {NOISE_STEP:.6e} 0 {noise['n']:.6e} 0)",
            f"inb 0 v2 dc 0 trrandom(2 {NOISE_STEP:.6e} 0 {noise['b']:.6e} 0)",
        ]
    lines += [
        f".ic v(v1)={KICK} v(v2)=0",
        ".save v(v1) v(v2)",
        ".control",
        "set num_threads=1",
        f"tran {step:.6e} {t_stop:.6e} 0 {step:.6e} uic",
        "let v12 = v(v1) - v(v2)",
        f"meas tran v1_max MAX v(v1) from={T_SETTLE:.6e} to={t_stop:.6e}",
        f"meas tran v12_max MAX v12 from={T_SETTLE:.6e} to={t_stop:.6e}",
        "let amp_v1_mv = 1e3*v1_max",
        "let amp_v12_mv = 1e3*v12_max",
        'echo "amp_v1_mv = $&amp_v1_mv"',
        'echo "amp_v12_mv = $&amp_v12_mv"',
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata long.dat v12",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck():
    """Each OTA at its operating point, its output held at VREFF, read by a 1 Ohm CCVS.

    The extractor's bias comes from the 300 us operating-point transient that xloop uses, and
    every tail drives its real next stage as in loads.inc. The core nodes are held by a
    noiseless copy of VREFF, so VREFF's own noise (common to the core) is left out.
    """
    return f"""noise of the core transconductors at their operating point
{include_line("SIGNOFF_HEADER")}
{include_line("SIGNOFF_NETLIST")}
.include {ROOT}/spice/presco_sce.spice
.options sparse

vdd  vdd 0 dc {{vdd}} ac 1
ven  en 0 {{vdd}}
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror

{INPUTS}
ehold hold 0 vreff 0 1
xla vdd 0 hold qa qa t_lina presco_ota_lin
vpa qa hold 0
xlb vdd 0 hold qb qb t_linb presco_ota_lin
vpb qb hold 0
xnl vdd 0 qn hold qn t_nl presco_ota_nl
vpn qn hold 0
xcmp vdd 0 en hold hold clk t_c1 t_c2 presco_comp
cclk clk 0 200f

hna na 0 vpa 1
hnb nb_o 0 vpb 1
hnn nn 0 vpn 1

.control
set num_threads=1
set sqrnoise
set filetype=ascii
optran 0 0 0 100n 300u 0
op
let vchs_mv = 1e3*v(xsce.vchs)
let vchw_mv = 1e3*v(xsce.vchw)
let vreff_mv = 1e3*v(vreff)
echo "vchs_mv = $&vchs_mv"
echo "vchw_mv = $&vchw_mv"
echo "vreff_mv = $&vreff_mv"
noise v(na) vdd dec 10 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1
setplot noise1
write noise_a.raw all
noise v(nb_o) vdd dec 10 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1
setplot noise3
write noise_b.raw all
noise v(nn) vdd dec 10 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1
setplot noise5
write noise_n.raw all
.endc
.end
"""


def ngspice(folder, name, deck):
    """Run one deck in `folder`; returns its log text, raises SimulationError on failure."""
    (folder / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode} (see {name}.log)")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"[Tt]imestep too small",
                    r"no simulations run", r"doAnalyses: "):
        hit = re.search(pattern, log, re.M)
        if hit:
            line = log[hit.start():].splitlines()[0]
            raise SimulationError(f"{name}: {line.strip()} (see {name}.log)")
    return log, time.monotonic() - start


def echoed(log, name):
    """The value of a `name = number` line that the deck echoed."""
    hits = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(hits) != 1:
        raise SimulationError(f"{len(hits)} lines '{name} = ...' in the log, expected one")
    try:
        v = float(hits[0])
    except ValueError as err:
        raise SimulationError(f"{name} = {hits[0]} is not a number") from err
    if not math.isfinite(v):
        raise SimulationError(f"{name} = {v}")
    return v


# ---------------------------------------------------------------------------------------------
# Records


def run_record(folder, name, p, step, noise=None):
    """One long record of the model: its periods, amplitudes and spectrum."""
    f0 = p["g"] / (2 * math.pi * math.sqrt(p["c1"] * p["c2"] - p["c12"] * p["c21"]))
    t_stop = T_SETTLE + (CYCLES + 2) / f0 * 1.05 + T_SPARE
    log, seconds = ngspice(folder, name, model_deck(p, t_stop, step, noise))
    d = read_table(folder / "long.dat", ["v12"])
    # Each record is 80-160 MB; only its figures are kept.
    (folder / "long.dat").unlink()
    t, x = d["time"], d["v12"]
    rises = rising_crossings(t, x)
    rises = rises[rises >= T_SETTLE]
    if rises.size < CYCLES + 1:
        raise InputError(f"{name}: {rises.size - 1} periods after {T_SETTLE * 1e6:g} us, "
                         f"fewer than {CYCLES}")
    stats = period_stats(rises[:CYCLES + 1])
    freq, db, harmonics = spectrum(t, x, rises, SPECTRUM_CYCLES)
    steps = np.diff(t)
    return {"stats": stats, "harmonics": harmonics, "freq": freq, "db": db,
            "amp_v1": echoed(log, "amp_v1_mv") * 1e-3, "amp_v12": echoed(log, "amp_v12_mv") * 1e-3,
            "points": int(t.size), "largest_step": float(steps.max()), "seconds": seconds}


def write_csv(path, generator, rows, notes=()):
    """rows: (quantity, value, unit, source); the first line names the generator."""
    try:
        where = Path(path).resolve().parent.relative_to(ROOT)
    except ValueError:
        where = Path(path).resolve().parent
    with open(path, "w", newline="") as fh:
        fh.write(f"# generated by {generator}, run folder {where}\n")
        for note in notes:
            fh.write(f"# {note}\n")
        out = csv.writer(fh, lineterminator="\n")
        out.writerow(["quantity", "value", "unit", "source"])
        for q, v, u, s in rows:
            out.writerow([q, f"{v:.6g}" if isinstance(v, float) else v, u, s])


def parameter_rows(p, origin):
    return [(name[:-3], p[k] / scale, unit, origin)
            for k, (name, scale, unit) in PARAMETERS.items()]


def plot_spectrum(path, records, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, r in records:
        keep = r["freq"] <= 6 * F0
        ax.plot(r["freq"][keep] / 1e6, r["db"][keep], lw=0.8, label=label)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("V1 - V2 (dB about the peak bin)")
    ax.set_ylim(-160, 5)
    ax.set_xlim(0, 6)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def long_bench(p, origin, folder, notes=()):
    """Model records at MAX_STEP and MAX_STEP / 2, noiseless."""
    coarse = run_record(folder, "long_h", p, MAX_STEP)
    fine = run_record(folder, "long_h2", p, MAX_STEP / 2)
    corner = os.environ.get("SIGNOFF_CORNER") or "the blocks' corner"
    figures = [
        ("period_ns", coarse["stats"]["mean"] * 1e9),
        ("freq_mhz", 1e-6 / coarse["stats"]["mean"]),
        ("period_sigma_fs", coarse["stats"]["sigma"] * 1e15),
        ("period_c2c_fs", coarse["stats"]["c2c"] * 1e15),
        ("period_h2_ns", fine["stats"]["mean"] * 1e9),
        ("period_sigma_h2_fs", fine["stats"]["sigma"] * 1e15),
        ("amp_v1_mv", coarse["amp_v1"] * 1e3),
        ("amp_v12_mv", coarse["amp_v12"] * 1e3),
    ] + [(f"h{k}_dbc", v) for k, v in coarse["harmonics"].items()]
    source = f"model at {corner}"
    rows = parameter_rows(p, origin) + [
        ("periods", coarse["stats"]["periods"], "", source),
        ("max_step", MAX_STEP * 1e9, "ns", source),
        ("period", coarse["stats"]["mean"] * 1e9, "ns", source),
        ("period_sigma", coarse["stats"]["sigma"] * 1e15, "fs", source),
        ("period_c2c", coarse["stats"]["c2c"] * 1e15, "fs", source),
        ("max_step_halved", MAX_STEP / 2 * 1e9, "ns", source),
        ("period_halved_step", fine["stats"]["mean"] * 1e9, "ns", source),
        ("period_sigma_halved_step", fine["stats"]["sigma"] * 1e15, "fs", source),
        ("period_c2c_halved_step", fine["stats"]["c2c"] * 1e15, "fs", source),
        ("v1_peak", coarse["amp_v1"] * 1e3, "mV", source),
        ("v12_peak", coarse["amp_v12"] * 1e3, "mV", source),
    ] + [(f"harmonic_{k}", v, "dBc", f"{source}, {SPECTRUM_CYCLES} periods")
         for k, v in coarse["harmonics"].items()] + [
        ("run_time", coarse["seconds"], "s", f"ngspice, max step {MAX_STEP * 1e9:g} ns"),
        ("run_time_halved_step", fine["seconds"], "s", f"ngspice, max step {MAX_STEP * 5e8:g} ns"),
    ]
    write_csv(folder / "long.csv", "python3 -m presco.records long (make long)", rows, notes)
    plot_spectrum(folder / "long.png",
                  [(f"max step {MAX_STEP * 1e9:g} ns", coarse),
                   (f"max step {MAX_STEP * 5e8:g} ns", fine)],
                  f"Van der Pol model at {corner}, noiseless, {SPECTRUM_CYCLES} periods")
    return figures


def ota_netlist(path):
    """'extracted' or 'schematic': where the netlist takes both OTA cells from."""
    sources = cell_sources(path)
    found = {cell: sources[cell] for cell in ("presco_ota_lin", "presco_ota_nl") if cell in sources}
    if len(found) != 2:
        raise InputError(f"{path}: no header line for presco_ota_lin and presco_ota_nl")
    kinds = {"extracted" if tag else "schematic" for tag in found.values()}
    if len(kinds) != 1:
        raise InputError(f"{path}: one OTA cell extracted and the other schematic")
    return kinds.pop()


def jitter_bench(p, origin, folder, notes=()):
    """OTA noise densities from .noise, replayed in the model as trrandom sources."""
    log, seconds_noise = ngspice(folder, "noise", noise_deck())
    vchs, vchw = echoed(log, "vchs_mv") * 1e-3, echoed(log, "vchw_mv") * 1e-3
    if abs(vchs - vchw) > VCH_MAX:
        raise InputError(f"extractor off its balance: VCHS - VCHW = {1e3 * (vchs - vchw):.3g} mV")
    densities = {k: noise_summary(read_ascii_raw(folder / f"noise_{k}.raw"), OTAS[k])
                 for k in OTAS}
    sigma = {k: noise_sigma(densities[k]["white"]) for k in OTAS}
    noisy = run_record(folder, "jitter", p, MAX_STEP, sigma)
    quiet = run_record(folder, "quiet", p, MAX_STEP)
    corner = os.environ.get("SIGNOFF_CORNER") or "the blocks' corner"

    figures = [("vchs_minus_vchw_uv", (vchs - vchw) * 1e6)]
    rows = parameter_rows(p, origin)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise InputError("SIGNOFF_NETLIST is not set")
    source = f"{ota_netlist(netlist)} .noise at {corner}"
    for k in OTAS:
        d = densities[k]
        figures += [(f"noise_{k}_f0_pa", math.sqrt(d["white"]) * 1e12),
                    (f"noise_{k}_1k_pa", math.sqrt(d["flicker"]) * 1e12),
                    (f"noise_{k}_corner_khz", d["corner"] * 1e-3)]
        rows += [(f"noise_{k}_at_f0", math.sqrt(d["white"]) * 1e12, "pA/rtHz",
                  f"{source}, {OTAS[k]}"),
                 (f"noise_{k}_at_1khz", math.sqrt(d["flicker"]) * 1e12, "pA/rtHz",
                  f"{source}, {OTAS[k]}"),
                 (f"noise_{k}_corner", d["corner"] * 1e-3, "kHz", f"{source}, {OTAS[k]}"),
                 (f"noise_{k}_negative_share", d["negative_share"] * 100, "%",
                  f"{source}, {OTAS[k]}"),
                 (f"sigma_{k}", sigma[k] * 1e9, "nA",
                  f"trrandom held {NOISE_STEP * 1e9:g} ns, white level at f0")]
    estimate = f"estimate, model with .noise densities at {corner}"
    s, q = noisy["stats"], quiet["stats"]
    figures += [("jitter_period_ps", s["sigma"] * 1e12),
                ("jitter_c2c_ps", s["c2c"] * 1e12),
                ("jitter_floor_ps", q["sigma"] * 1e12),
                ("jitter_period_ns", s["mean"] * 1e9)]
    rows += [
        ("periods", s["periods"], "", estimate),
        ("max_step", MAX_STEP * 1e9, "ns", estimate),
        ("period", s["mean"] * 1e9, "ns", estimate),
        ("period_jitter_rms", s["sigma"] * 1e12, "ps", estimate),
        ("cycle_to_cycle_jitter_rms", s["c2c"] * 1e12, "ps", estimate),
        ("period_jitter_relative", s["sigma"] / s["mean"] * 1e6, "ppm", estimate),
        ("period_spread_noiseless", q["sigma"] * 1e12, "ps", "model, same step, no sources"),
        ("run_time_noise", seconds_noise, "s", "ngspice .noise, three outputs"),
        ("run_time_record", noisy["seconds"], "s", "ngspice, noisy record"),
    ]
    write_csv(folder / "jitter.csv", "python3 -m presco.records jitter (make long)", rows, notes)
    return figures


# ---------------------------------------------------------------------------------------------
# Command line


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.records",
                                description="long model records and the jitter estimate")
    p.add_argument("kind", choices=["long", "jitter"])
    p.add_argument("--blocks", required=True, metavar="FILE",
                   help="printed lines of the blocks bench (g_us, gh_us, vl_mv, c1_pf, c2_pf)")
    p.add_argument("--out", help="folder for decks and records (default $SIGNOFF_DIR)")
    args = p.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"presco.records: error: no output folder ({folder})", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if not args.blocks:
            raise InputError("no block parameters file given (is $PRESCO_BLOCKS set?)")
        blocks = Path(args.blocks)
        if not blocks.is_file():
            raise InputError(f"{blocks}: block parameters not found")
        text = blocks.read_text()
        params = parameters_from_lines(text)
        notes = [ln.lstrip("# ").rstrip() for ln in text.splitlines() if ln.startswith("#")]
        bench = long_bench if args.kind == "long" else jitter_bench
        figures = bench(params, f"block parameters in {blocks.name}", folder, notes)
    except (InputError, SimulationError) as err:
        write_csv(folder / f"{args.kind}.csv",
                  f"python3 -m presco.records {args.kind} (make long)",
                  [("failed", "", "", str(err))])
        print(f"presco.records {args.kind}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
