# ==============================================================================
# model.py   Van der Pol model against the transistors
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from presco import fit
from presco import measure
from presco.wave import InputError

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MODEL_OSDI = ROOT / "build" / "model" / "presco_vdp.osdi"

# ---------------------------------------------------------------------------------------------
# Limits and grids

# Each mV of VCHS - VCHW moves I_X by about 2.5 % (doc/notes/sce-amp-offset.md), so a loop
# left 0.2 mV off its balance already takes 0.5 % of the model's 3 % budget.
VCH_BOUND = 0.2e-3         # V
TAIL_MATCH = 0.005         # held bias must give the loop's own tail currents to 0.5 %
SWEEP_SPAN = 0.40          # V; DC sweep of V1 about VREFF
SWEEP_STEP = 2e-3          # V
# C-V steps sit half a step off VREFF: at V1 = V2 exactly the comparator rests at its
# metastable point, whose Miller input capacitance no passing swing sees.
CV_STEP = 0.04             # V
CV_STEPS = 12              # +-220 mV about VREFF
F_AC = 1e6                 # Hz; Im(Y) / omega is read at the nominal frequency
SMALL_SPAN = 0.05          # V; cubic fit of the first pass, before any swing is known
PASSES = 6                 # model passes after the first (see swing())
MODEL_STOP = 60e-6         # s
MODEL_STEP = 1e-9          # s
MODEL_RISES = (30, 40, 50) # rising zero crossings of V1 - V2: two windows of ten periods
MODEL_SETTLED = 1e-4       # the two windows' periods agree to this share


class SimulationError(Exception):
    """ngspice failed, or wrote less than its deck asks for."""


class Void(Exception):
    """The simulations ran but the figures cannot be given honestly."""


@dataclass
class Run:
    """Where and how the decks of one corner run."""
    folder: Path
    header: Path
    netlist: Path
    corner: str = ""
    vdd: float = 0.0
    temp: float = 0.0
    log: list = field(default_factory=list)

    @classmethod
    def from_env(cls, folder=None):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
        if folder is None and not env.get("SIGNOFF_DIR"):
            missing.append("SIGNOFF_DIR")
        if missing:
            raise InputError("not set: " + ", ".join(missing))
        for k in ("KPTAT", "VT0", "VT80"):
            if not env.get(f"SIGNOFF_{k}"):
                raise InputError(f"corner parameter SIGNOFF_{k} not set")
        return cls(folder=Path(folder or env["SIGNOFF_DIR"]).resolve(),
                   header=Path(env["SIGNOFF_HEADER"]), netlist=Path(env["SIGNOFF_NETLIST"]),
                   corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]),
                   temp=float(env["SIGNOFF_TEMP"]))

    def where(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


# ---------------------------------------------------------------------------------------------
# ngspice


def spiceinit(folder):
    """num_threads and the OSDI models, which a command bench must load itself."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
    lines += [f"osdi '{kit / name}'" for name in KIT_OSDI]
    lines.append(f"osdi '{MODEL_OSDI}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(run, name, text):
    """Write NAME.sp in the run folder and start ngspice on it."""
    if not MODEL_OSDI.is_file():
        raise SimulationError(f"{MODEL_OSDI} not built (make model)")
    run.folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run.folder)
    deck = run.folder / f"{name}.sp"
    deck.write_text(text)
    with open(run.folder / f"{name}.log", "w") as log:
        # inputs.inc reaches the SPICE levels through $ROOT, as in signoff's own decks
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    proc.started = time.monotonic()
    return proc


NUMBER = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def finish(run, name, proc, wants=()):
    """Wait for ngspice; return the `name = number` values it printed.

    A non-zero exit, any line starting with 'Error', or a missing value raises SimulationError.
    """
    status = proc.wait()
    run.log.append(f"{name}.sp {time.monotonic() - proc.started:.0f} s")
    text = (run.folder / f"{name}.log").read_text(errors="replace")
    errors = [ln.strip() for ln in text.splitlines() if ln.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        why = errors[0] if errors else f"exit {status}"
        raise SimulationError(f"{name}.sp: {why} (log {run.folder / (name + '.log')})")
    values = {}
    for line in text.splitlines():
        m = NUMBER.match(line)
        if m:
            values[m.group(1)] = float(m.group(2))
    missing = [w for w in wants if w not in values or not math.isfinite(values[w])]
    if missing:
        raise SimulationError(f"{name}.sp printed no {', '.join(missing)}")
    return values


def simulate(run, name, text, wants=()):
    return finish(run, name, start(run, name, text), wants)


def prints(names):
    return "\n".join(f"print {n}" for n in names)


# ---------------------------------------------------------------------------------------------
# Decks

INPUTS = """\
* temperature inputs through 10 kOhm, as inputs.inc
BPTAT vptat_s 0 V = {kptat} * (temper + 273.15)
RPTAT vptat_s vptat 10k
VT0 vt0_s 0 {vt0}
RT0 vt0_s vt0 10k
VT80 vt80_s 0 {vt80}
RT80 vt80_s vt80 10k
xint vdd 0 vptat vt0 vt80 t_i0 t_i80 t_lina t_linb t_nl presco_interp
"""

# tail ammeters: the current each core block draws from mirror and interpolator together
TAILS = """\
vtla t_lina la_t 0
vtlb t_linb lb_t 0
vtnl t_nl nl_t 0
vtc1 t_c1 c1_t 0
vtc2 t_c2 c2_t 0
"""

BIAS_NODES = ["pb", "pbc", "nb", "nbc", "pbl", "t_amp", "vreff"]

TAIL_NAMES = ["i_la", "i_lb", "i_nl", "i_c1", "i_c2"]


def tail_lets():
    return "\n".join(f"let {n} = i(vt{n[2:]})" for n in TAIL_NAMES)


def header(run, title):
    return f"{title}\n.include {run.header}\n.include {run.netlist}\n"


def bias_deck(run):
    """Extractor, mirror and interpolator in their loop, every tail on its next stage.

    The limiter sees no differential input, so the core is held quiet and the operating-point
    transient ends on a DC point; its tails and inputs sit where they do in the running core.
    """
    return header(run, f"model bias: extractor operating point at {run.where()}") + f"""\
.include {ROOT / 'spice' / 'presco_sce.spice'}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
{INPUTS}
{TAILS}
* quiet core and comparator
xla vdd 0 vreff q1 q1 la_t presco_ota_lin
xlb vdd 0 q1 q2 q2 lb_t presco_ota_lin
xnl vdd 0 q1 q1 q1 nl_t presco_ota_nl
xc1 q1 0 presco_mcap
xc2 q2 0 presco_mcap
xw1 q1 0 cparasitic C=10f
xw2 q2 0 cparasitic C=10f
xcmp vdd 0 en q1 vreff clk c1_t c2_t presco_comp
cclk clk 0 200f

.control
set num_threads=1
* Newton fails on this loop (xloop.sp): the same 300 us operating-point transient
optran 0 0 0 100n 300u 0
op
{chr(10).join(f"let {n} = v({n})" for n in BIAS_NODES)}
let vchs = v(xsce.vchs)
let vchw = v(xsce.vchw)
{tail_lets()}
{prints(BIAS_NODES + ["vchs", "vchw"] + TAIL_NAMES)}
.endc
.end
"""


def cv_steps():
    return [(k + 0.5 - CV_STEPS / 2) * CV_STEP for k in range(CV_STEPS)]


def cv_table(node, other, column, cross):
    """AC steps of core node `node` over CV_SPAN, the other node AC-grounded at VREFF."""
    w = f"(2*pi*{F_AC:g})"
    lines = [f"alter @vd{other}[acmag] = 0", f"alter vd{other} dc = 0",
             f"alter @vd{node}[acmag] = 1"]
    for k, d in enumerate(cv_steps()):
        lines += [f"alter vd{node} dc = {d:.6g}",
                  f"ac lin 1 {F_AC:g} {F_AC:g}",
                  f"let const.{column}[{k}] = -imag(i(vd{node}))/{w}",
                  f"let const.{cross}[{k}] = imag(i(vd{other}))/{w}",
                  "destroy"]
    lines += [f"alter vd{node} dc = 0", f"alter @vd{node}[acmag] = 0"]
    return "\n".join(lines)


def held_core(run, bias, title):
    """Mirror, interpolator, core and comparator at the held bias, both core nodes held by
    sources that follow VREFF (vd1, vd2), each OTA output through an ammeter.

    The bias nodes are held at the loop's operating point, so the mirror and the interpolator
    give the in-circuit tails with no loop left for Newton.
    """
    held = "\n".join(f"vh_{n} {n} 0 {bias[n]:.12g}" for n in BIAS_NODES)
    return header(run, f"{title}, {run.where()}") + f"""\
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* bias held at the loop's operating point
{held}
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
{INPUTS}
{TAILS}
* core as presco_osc
xla vdd 0 vreff v1 la_o la_t presco_ota_lin
vla la_o v1 0
xlb vdd 0 v1 v2 lb_o lb_t presco_ota_lin
vlb lb_o v2 0
xnl vdd 0 v1 v2 nl_o nl_t presco_ota_nl
vnl nl_o v1 0
xc1 v1 0 presco_mcap
xc2 v2 0 presco_mcap
xw1 v1 0 cparasitic C=10f
xw2 v2 0 cparasitic C=10f

* comparator and clock load
xcmp vdd 0 en v1 v2 clk c1_t c2_t presco_comp
cclk clk 0 200f

* core nodes
ev1 v1s 0 vreff 0 1
ev2 v2s 0 vreff 0 1
"""


def blocks_deck(run, bias):
    """DC transfer of the three OTAs and the C-V tables of both core nodes."""
    n = len(cv_steps())
    return held_core(run, bias, "model blocks: core blocks at the held bias") + f"""\
vd1 v1 v1s dc 0 ac 0
vd2 v2 v2s dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{tail_lets()}
{prints(TAIL_NAMES)}

* transfer of the three OTAs, V1 swept with V2 at VREFF
dc vd1 {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}
let i_la = i(vla)
let i_lb = i(vlb)
let i_nl = i(vnl)
wrdata ota.dat i_la i_lb i_nl
destroy all

* C-V of each core node, the other one AC-grounded
setplot const
let dv = (vector({n}) + {0.5 - CV_STEPS / 2:g}) * {CV_STEP:g}
let c11 = vector({n})
let c21 = vector({n})
let c22 = vector({n})
let c12 = vector({n})
{cv_table(1, 2, "c11", "c21")}
{cv_table(2, 1, "c22", "c12")}
setplot const
setscale dv
wrdata cv.dat c11 c21 c22 c12
.endc
.end
"""


def model_deck(params, kick, name="vdp"):
    """The Van der Pol model alone, kicked near its limit cycle."""
    p = " ".join(f"{k}={params.get(k, 0.0):.9g}" for k in MODEL_KEYS)
    a, b, c = MODEL_RISES
    return f"""model {name}: Van der Pol model of the core
vref ref 0 0
N1 v1 v2 ref vdp
.model vdp presco_vdp {p}
.ic v(v1)={kick:.6g} v(v2)=0
.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g} uic
let u = v(v1) - v(v2)
meas tran ta when u=0 rise={a}
meas tran tb when u=0 rise={b}
meas tran tc when u=0 rise={c}
meas tran v1_hi max v(v1) from=ta to=tc
meas tran v1_lo min v(v1) from=ta to=tc
meas tran v2_hi max v(v2) from=ta to=tc
meas tran v2_lo min v(v2) from=ta to=tc
meas tran u_hi max u from=ta to=tc
meas tran u_lo min u from=ta to=tc
meas tran t1 when v(v1)=0 rise={b}
meas tran t2 when v(v2)=0 rise={b}
print ta tb tc v1_hi v1_lo v2_hi v2_lo u_hi u_lo t1 t2
.endc
.end
"""


def osc_deck(run):
    """benches/osc.sp with the corner's header and netlist in front."""
    lines = (ROOT / "benches" / "osc.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {run.header}\n.include {run.netlist}\n{body}\n"


# ---------------------------------------------------------------------------------------------
# Steps


def bias_point(run, values):
    """Raises Void when the loop stopped off its balance."""
    gap = values["vchs"] - values["vchw"]
    if abs(gap) > VCH_BOUND:
        raise Void(f"VCHS - VCHW = {gap * 1e3:.3g} mV, more than {VCH_BOUND * 1e3:g} mV: "
                   "the operating-point transient stopped off the extractor's balance")


def check_tails(loop, held):
    """The core's tails only: the comparator's second tail follows its output's state."""
    for n in TAIL_NAMES[:3]:
        if loop[n] <= 0:
            raise Void(f"tail {n} carries {loop[n] * 1e6:.4g} uA in the loop")
        off = held[n] / loop[n] - 1
        if abs(off) > TAIL_MATCH:
            raise Void(f"held bias gives {n} {100 * off:+.3g} % off the loop's "
                       f"{loop[n] * 1e6:.4g} uA, more than {100 * TAIL_MATCH:g} %")


@dataclass
class Tables:
    u: np.ndarray
    i_la: np.ndarray
    i_lb: np.ndarray
    i_nl: np.ndarray
    dv: np.ndarray
    c11: np.ndarray
    c22: np.ndarray
    c12: np.ndarray
    c21: np.ndarray


def read_tables(folder):
    ota = fit.read_sweep(folder / "ota.dat", "v-sweep", ["i_la", "i_lb", "i_nl"])
    cv = fit.read_sweep(folder / "cv.dat", "dv", ["c11", "c21", "c22", "c12"])
    return Tables(u=ota["v-sweep"], i_la=ota["i_la"], i_lb=ota["i_lb"], i_nl=ota["i_nl"],
                  dv=cv["dv"], c11=cv["c11"], c22=cv["c22"], c12=cv["c12"], c21=cv["c21"])


def parameters(tab, amp_u, amp_1, amp_2):
    """Model parameters for a swing: amplitudes of V1 - V2, V1 and V2 about VREFF.

    lin A draws -G_A V1 and lin B gives G_B (V1 - V2), so the model's single G is their
    geometric mean, which keeps G_A G_B, the numerator of the linear frequency. Each C-V
    table is taken at the amplitude of the node that it was stepped over.
    """
    span = max(2 * amp_u, SMALL_SPAN)
    g_a, *flat_a = fit.slope(tab.u, -tab.i_la, max(amp_1, SMALL_SPAN))
    g_b, *flat_b = fit.slope(tab.u, tab.i_lb, max(amp_u, SMALL_SPAN))
    gh, vl = fit.limiter(tab.u, tab.i_nl, span)
    return {
        "g": math.sqrt(g_a * g_b), "gh": gh, "vl": vl,
        "c1": fit.first_harmonic_c(tab.dv, tab.c11, amp_1),
        "c2": fit.first_harmonic_c(tab.dv, tab.c22, amp_2),
        "c12": fit.first_harmonic_c(tab.dv, tab.c12, amp_2),
        "c21": fit.first_harmonic_c(tab.dv, tab.c21, amp_1),
        "g_a": g_a, "g_b": g_b, "span": span,
        "g_flat_pct": max(map(abs, flat_a + flat_b)),
    }


MODEL_KEYS = ("g", "gh", "vl", "c1", "c2", "c12", "c21")


def run_model(params, folder, name="vdp"):
    """Run the Van der Pol model for params (SI: g, gh, vl, c1, c2, and c12, c21 if given)
    in folder.

    Returns {freq, amp_1, amp_2, amp_u, phase}: Hz, V (half peak-to-peak over the window) and
    the lag of V2 behind V1 in radians.
    Raises SimulationError when it did not run, Void when it is not oscillating steadily.
    """
    run = Run(folder=Path(folder).resolve(), header=Path(), netlist=Path())
    g, gh, vl = params["g"], params["gh"], params["vl"]
    c1, c2 = params["c1"], params["c2"]
    c12, c21 = params.get("c12", 0.0), params.get("c21", 0.0)
    # linearised about zero: (c1 c2 - c12 c21) s^2 + damping s + g^2
    damping = c1 * g + c2 * (g - gh) - c12 * g + c21 * gh
    if c1 * c2 - c12 * c21 <= 0 or damping >= 0:
        raise Void(f"model linearised about zero has damping {damping:.4g} A F/V: "
                   "it does not oscillate")
    kick = vl
    v = simulate(run, name, model_deck(params, kick, name),
                 ["ta", "tb", "tc", "v1_hi", "v1_lo", "v2_hi", "v2_lo", "u_hi", "u_lo", "t1", "t2"])
    first = (v["tb"] - v["ta"]) / (MODEL_RISES[1] - MODEL_RISES[0])
    second = (v["tc"] - v["tb"]) / (MODEL_RISES[2] - MODEL_RISES[1])
    if not first > 0 or abs(second / first - 1) > MODEL_SETTLED:
        raise Void(f"model periods {first * 1e9:.6g} and {second * 1e9:.6g} ns in its two "
                   "windows: not settled")
    freq = (MODEL_RISES[2] - MODEL_RISES[0]) / (v["tc"] - v["ta"])
    return {"freq": freq,
            "amp_1": (v["v1_hi"] - v["v1_lo"]) / 2, "amp_2": (v["v2_hi"] - v["v2_lo"]) / 2,
            "amp_u": (v["u_hi"] - v["u_lo"]) / 2,
            "phase": 2 * math.pi * (((v["t2"] - v["t1"]) * freq) % 1.0)}


def swing(run, tab):
    """Block parameters at the model's own swing; no whole-circuit run is needed.

    The first pass takes the small-signal values (C at VREFF, the cubic over +-50 mV). Each
    further pass refits at the mean of the amplitudes used before and those the model just
    gave, since a plain update swings between two amplitudes. The number of passes is fixed,
    and the last pass's change in frequency is printed.
    """
    amps = (0.0, 0.0, 0.0)
    history = []
    for k in range(PASSES + 1):
        params = parameters(tab, *amps)
        out = run_model(params, run.folder, f"vdp{k}")
        history.append(out["freq"])
        new = (out["amp_u"], out["amp_1"], out["amp_2"])
        amps = new if k == 0 else tuple((a + b) / 2 for a, b in zip(amps, new))
    return params, out, history


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    void: str = None
    params: dict = None
    model: dict = None


def extract(run, with_model=True):
    """Steps a-d: bias, block tables, fits at the model's swing.

    Returns a Result; when the figures are void, `void` holds the reason and `figures` what
    was measured before it.
    """
    res = Result()
    bias = simulate(run, "bias", bias_deck(run),
                    BIAS_NODES + ["vchs", "vchw"] + TAIL_NAMES)
    res.figures["vchs_mv"] = 1e3 * bias["vchs"]
    res.figures["vchw_mv"] = 1e3 * bias["vchw"]
    try:
        extract_blocks(run, bias, res, with_model)
    except Void as err:
        res.void = str(err)
    return res


def extract_blocks(run, bias, res, with_model):
    bias_point(run, bias)
    held = simulate(run, "blocks", blocks_deck(run, bias), TAIL_NAMES)
    check_tails(bias, held)
    tab = read_tables(run.folder)
    params, out, history = swing(run, tab)
    res.params, res.model = params, out
    f = res.figures
    f.update({"g_us": 1e6 * params["g"], "gh_us": 1e6 * params["gh"], "vl_mv": 1e3 * params["vl"],
              "c1_pf": 1e12 * params["c1"], "c2_pf": 1e12 * params["c2"],
              "c12_ff": 1e15 * params["c12"], "c21_ff": 1e15 * params["c21"]})
    if with_model:
        f.update({"g_a_us": 1e6 * params["g_a"], "g_b_us": 1e6 * params["g_b"],
                  "g_flat_pct": params["g_flat_pct"],
                  "fit_span_mv": 1e3 * params["span"], "eps": params["gh"] / params["g"] - 2,
                  "model_freq_mhz": out["freq"] / 1e6, "model_amp_mv": 1e3 * out["amp_1"],
                  "model_v2_mv": 1e3 * out["amp_2"], "model_v12_mv": 1e3 * out["amp_u"],
                  "model_pass_pct": 100 * (history[-1] / history[-2] - 1)})
    return res


def block_parameters(folder=None):
    """G, Gh, vL, C1, C2 and the transfer capacitances C12, C21 in SI units (keys g, gh, vl,
    c1, c2, c12, c21) for the corner in the environment (signoff's SIGNOFF_* variables),
    simulated in `folder`. run_model takes this dict as it is; without c12 and c21 the model
    is nearly undamped (doc/notes/model-c-cross-terms.md).

    Raises Void or SimulationError when they cannot be given.
    """
    res = extract(Run.from_env(folder), with_model=False)
    if res.void:
        raise Void(res.void)
    return {k: res.params[k] for k in MODEL_KEYS}


# ---------------------------------------------------------------------------------------------
# Command line

BLOCK_FIGURES = ["vchs_mv", "vchw_mv", "g_us", "gh_us", "vl_mv", "c1_pf", "c2_pf", "c12_ff",
                 "c21_ff"]
MODEL_FIGURES = ["g_a_us", "g_b_us", "g_flat_pct", "fit_span_mv", "eps",
                 "model_freq_mhz", "model_amp_mv", "model_v2_mv", "model_v12_mv",
                 "model_pass_pct"]
OSC_FIGURES = ["freq_mhz", "amp_mv", "v12_mv", "freq_err_pct"]


def bench(mode, run):
    """Run one mode; returns the measure.Report to print."""
    rep = measure.Report()
    osc = start(run, "osc", osc_deck(run)) if mode == "model" else None
    names = BLOCK_FIGURES + (MODEL_FIGURES if mode != "blocks" else [])
    try:
        res = extract(run, with_model=mode != "blocks")
    except BaseException:
        if osc is not None:
            osc.kill()
            osc.wait()
        raise
    for n in names:
        if n in res.figures:
            rep.put(n, res.figures[n])
        else:
            rep.no(n, res.void)
    if osc is None:
        return rep

    finish(run, "osc", osc)
    m = measure.run("osc", run.folder)
    for n in ("freq_mhz", "amp_mv", "v12_mv"):
        if n in m.values:
            rep.put(n, m.values[n])
        else:
            rep.no(n, m.missing[n])
    if res.void:
        rep.no("freq_err_pct", f"no model frequency: {res.void}")
    elif "freq_mhz" not in m.values:
        rep.no("freq_err_pct", f"no transistor frequency: {m.missing['freq_mhz']}")
    else:
        f_tr = m.values["freq_mhz"]
        rep.put("freq_err_pct", 100 * abs(res.figures["model_freq_mhz"] - f_tr) / f_tr)
    return rep


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.model",
                                description="Van der Pol model and block-parameter benches")
    p.add_argument("mode", choices=["model", "blocks", "point"])
    p.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = p.parse_args(argv)
    try:
        run = Run.from_env(args.dir)
        print(f"# {args.mode} at {run.where()}", flush=True)
        rep = bench(args.mode, run)
    except (SimulationError, InputError) as err:
        print(f"presco.model {args.mode}: error: {err}", file=sys.stderr)
        return 1
    finally:
        if "run" in locals():
            print("# ngspice: " + ", ".join(run.log), flush=True)
    sys.stdout.write(rep.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
