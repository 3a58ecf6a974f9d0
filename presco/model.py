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
from presco.wave import InputError, read_table

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MODEL_OSDI = ROOT / "build" / "model" / "presco_vdp.osdi"

# ---------------------------------------------------------------------------------------------
# Limits and grids

# Each mV of VCHS - VCHW moves I_X by about 2.5 % (doc/notes/sce-amp-offset.md), so a loop
# left 0.2 mV off its balance already takes 0.5 % of the model's 3 % budget.
VCH_BOUND = 0.2e-3         # V
TAIL_MATCH = 0.005         # held bias must give the loop's own tail currents to 0.5 %
DF_RUN = 2                 # periods of each driven run, the last one read
DF_STEP = 2e-9             # s; largest time step of the driven runs
LIMITER_SCALE = 0.8        # second drive of each pass, for the limiter's slope in A^2
PASSES = 4                 # describing function and model, alternately
PASS_MOVE = 1e-3           # the last pass may move f, V1 and V2 by this share at most
# A node's element currents sum to the drive's own current: at the fixed point they cancel,
# and their sum, the residual, is given as a share of the capacitor current w C |V|.
RESIDUAL_SHARE = 0.02
AMMETER_CLOSURE = 1e-3     # ammeters against the drive current, share of the latter
# first drive: V1 at the design's swing, V2 at the linear core's ratio and lag for C2/C1 = 0.78
START = {"freq": 1e6, "a1": 0.160, "a2": 0.120, "lag": 0.72}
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
    text = "\n".join(lines) + "\n"
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return

    # Two decks start side by side in one folder, so the file is replaced whole: a plain
    # rewrite can be caught empty by the other ngspice, which then loads no PSP model.
    spare = folder / f".spiceinit.{os.getpid()}"
    spare.write_text(text)
    os.replace(spare, path)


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

# The decks here build the core from its leaves, so they carry the SPICE levels' wire loads
# themselves, read from those files: instance, file, and the net it loads there.
WIRE_LOADS = {"XW1": ("presco_osc.spice", "V1"), "XW2": ("presco_osc.spice", "V2"),
              "XWC2": ("presco_top.spice", "T_C2"), "XWCK": ("presco_top.spice", "CLK")}


def wire_loads():
    """{instance: capacitance as written} of the wire loads in spice/presco_osc.spice and
    spice/presco_top.spice."""
    found = {}
    for name, (file, net) in WIRE_LOADS.items():
        path = ROOT / "spice" / file
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [name]:
                if len(words) != 5 or words[1] != net or words[3] != "cparasitic" \
                        or not words[4].startswith("C="):
                    raise InputError(f"{path}: {name} is not a cparasitic on {net}: {line!r}")
                found[name] = words[4][2:]
        if name not in found:
            raise InputError(f"{path}: no wire load {name}")
    return found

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
    load = wire_loads()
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
xw1 q1 0 cparasitic C={load["XW1"]}
xw2 q2 0 cparasitic C={load["XW2"]}
xcmp vdd 0 en q1 vreff clk c1_t c2_t presco_comp
xwc2 c2_t 0 cparasitic C={load["XWC2"]}
xwck clk 0 cparasitic C={load["XWCK"]}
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


def held_core(run, bias, title):
    """Mirror, interpolator, core and comparator at the held bias, both core nodes held by
    sources that follow VREFF (vd1, vd2), every element's pin on V1 or V2 through an ammeter.

    The bias nodes are held at the loop's operating point, so the mirror and the interpolator
    give the in-circuit tails with no loop left for Newton. Each ammeter reads the current
    that its element drives into the core node.
    """
    held = "\n".join(f"vh_{n} {n} 0 {bias[n]:.12g}" for n in BIAS_NODES)
    load = wire_loads()
    return header(run, f"{title}, {run.where()}") + f"""\
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* bias held at the loop's operating point
{held}
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
{INPUTS}
{TAILS}
* core as presco_osc
xla vdd 0 vreff la_o la_o la_t presco_ota_lin
vla la_o v1 0
xlb vdd 0 lb_p lb_o lb_o lb_t presco_ota_lin
vlbp lb_p v1 0
vlb lb_o v2 0
xnl vdd 0 nl_o nl_n nl_o nl_t presco_ota_nl
vnl nl_o v1 0
vnln nl_n v2 0
xc1 mc1 0 presco_mcap
vmc1 mc1 v1 0
xc2 mc2 0 presco_mcap
vmc2 mc2 v2 0
xw1 w1 0 cparasitic C={load["XW1"]}
vw1 w1 v1 0
xw2 w2 0 cparasitic C={load["XW2"]}
vw2 w2 v2 0

* comparator and clock load
xcmp vdd 0 en cm_p cm_n clk c1_t c2_t presco_comp
vcmp cm_p v1 0
vcmn cm_n v2 0
xwc2 c2_t 0 cparasitic C={load["XWC2"]}
xwck clk 0 cparasitic C={load["XWCK"]}
cclk clk 0 200f

* core nodes
ev1 v1s 0 vreff 0 1
ev2 v2s 0 vreff 0 1
"""


# element currents into V1 and into V2, by ammeter
NODE_1 = {"la": "vla", "nl": "vnl", "lbp": "vlbp", "mc1": "vmc1", "w1": "vw1", "cmp": "vcmp"}
NODE_2 = {"lb": "vlb", "nln": "vnln", "mc2": "vmc2", "w2": "vw2", "cmn": "vcmn"}
DF_COLUMNS = ["u1", "u2", "d1", "d2"] + [f"i_{n}" for n in {**NODE_1, **NODE_2}]


def df_deck(run, bias, drive, name):
    """The held core driven by V1 = a1 sin(w t), V2 = a2 sin(w t - lag) for DF_RUN periods."""
    freq, a1, a2, lag = drive["freq"], drive["a1"], drive["a2"], drive["lag"]
    stop = DF_RUN / freq
    currents = "\n".join(f"let i_{n} = i({v})" for n, v in {**NODE_1, **NODE_2}.items())
    return held_core(run, bias, f"model {name}: core driven at the model's limit cycle") + f"""\
vd1 v1 v1s dc 0 sin(0 {a1:.9g} {freq:.9g} 0 0 0)
vd2 v2 v2s dc 0 sin(0 {a2:.9g} {freq:.9g} 0 0 {-math.degrees(lag):.9g})
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{tail_lets()}
{prints(TAIL_NAMES)}
destroy all
tran {DF_STEP:g} {stop:.9g} 0 {DF_STEP:g}
let u1 = v(v1) - v(vreff)
let u2 = v(v2) - v(vreff)
let d1 = i(vd1)
let d2 = i(vd2)
{currents}
wrdata {name}.dat {" ".join(DF_COLUMNS)}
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
print ta tb tc v1_hi v1_lo v2_hi v2_lo u_hi u_lo
set wr_singlescale
set wr_vecnames
let u1 = v(v1)
let u2 = v(v2)
wrdata {name}.dat u1 u2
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


def drive_of(out):
    """The model's limit cycle as a drive: fundamentals of V1 and V2 and the lag of V2."""
    return {"freq": out["freq"], "a1": abs(out["v1"]), "a2": abs(out["v2"]),
            "lag": float(np.angle(out["v1"] / out["v2"]))}


def read_df(folder, name, freq):
    """Fundamentals of every column of a driven run over its last period."""
    tab = read_table(folder / f"{name}.dat", DF_COLUMNS)
    return {k: fit.fundamental(tab["time"], tab[k], freq, (DF_RUN - 1) / freq, 1)
            for k in DF_COLUMNS}


def describe(run, bias, drive, k):
    """Model parameters from the core driven at `drive`, and at LIMITER_SCALE of it.

    lin A gives -Y_A V1 into V1, lin B Y_B (V1 - V2) into V2 and the limiter Y_N (V1 - V2)
    into V1. Re(Y_A) and Re(Y_B) are the two G, whose geometric mean keeps the model's linear
    frequency. Im(Y_A) / w adds to C1, Im(Y_B) / w to C2 and C21, and Im(Y_N) / w, a current
    at V1 led by V1 - V2, takes from C1 and C12. Every other pin on a core node is a load
    -j w (k_self V_self - k_other V_other), split by the two nodes' phases.
    """
    omega = 2 * math.pi * drive["freq"]
    names = [f"df{k}", f"df{k}s"]
    scaled = {**drive, "a1": drive["a1"] * LIMITER_SCALE, "a2": drive["a2"] * LIMITER_SCALE}
    procs = [start(run, n, df_deck(run, bias, d, n)) for n, d in zip(names, (drive, scaled))]
    try:
        tails = [finish(run, n, p, TAIL_NAMES) for n, p in zip(names, procs)]
    finally:
        for p in procs:
            if p.poll() is None:
                p.kill()
                p.wait()
    full, small = (read_df(run.folder, n, drive["freq"]) for n in names)

    v1, v2 = full["u1"], full["u2"]
    u = v1 - v2
    y_a = -full["i_la"] / v1
    y_b = full["i_lb"] / u
    y_n = full["i_nl"] / u
    load_1 = sum(full[f"i_{n}"] for n in NODE_1 if n not in ("la", "nl"))
    load_2 = sum(full[f"i_{n}"] for n in NODE_2 if n != "lb")
    k11, k12 = fit.split_load(load_1, v1, v2, omega)
    k22, k21 = fit.split_load(load_2, v2, v1, omega)
    gn_small = (small["i_nl"] / (small["u1"] - small["u2"])).real
    gh, vl = fit.limiter([abs(u), abs(small["u1"] - small["u2"])], [y_n.real, gn_small])
    p = {"g": math.sqrt(y_a.real * y_b.real), "gh": gh, "vl": vl,
         "c1": (y_a.imag - y_n.imag) / omega + k11, "c2": y_b.imag / omega + k22,
         "c12": -y_n.imag / omega + k12, "c21": y_b.imag / omega + k21,
         "g_a": y_a.real, "g_b": y_b.real}

    # the node sums: the drives' own currents, checked against them so no pin goes unread
    sum_1 = full["i_la"] + full["i_nl"] + load_1
    sum_2 = full["i_lb"] + load_2
    for node, total, drive_current in ((1, sum_1, full["d1"]), (2, sum_2, full["d2"])):
        if abs(total - drive_current) > AMMETER_CLOSURE * abs(drive_current) + 1e-12:
            raise SimulationError(f"{names[0]}: element currents at V{node} sum to "
                                  f"{abs(total) * 1e9:.4g} nA, the drive carries "
                                  f"{abs(drive_current) * 1e9:.4g} nA: a pin is not read")
    p["residual_1"] = abs(sum_1) / (omega * p["c1"] * abs(v1))
    p["residual_2"] = abs(sum_2) / (omega * p["c2"] * abs(v2))
    return p, tails[0]


MODEL_KEYS = ("g", "gh", "vl", "c1", "c2", "c12", "c21")


def run_model(params, folder, name="vdp"):
    """Run the Van der Pol model for params (SI: g, gh, vl, c1, c2, and c12, c21 if given)
    in folder.

    Returns freq (Hz), amp_1, amp_2, amp_u (V, half peak-to-peak over twenty periods) and the
    complex fundamentals v1, v2 over the same periods.
    Raises SimulationError when it did not run, Void when it is not oscillating steadily.
    """
    run = Run(folder=Path(folder).resolve(), header=Path(), netlist=Path())
    g, gh = params["g"], params["gh"]
    c1, c2 = params["c1"], params["c2"]
    c12, c21 = params.get("c12", 0.0), params.get("c21", 0.0)
    # linearised about zero: (c1 c2 - c12 c21) s^2 + damping s + g^2
    damping = c1 * g + c2 * (g - gh) - c12 * g + c21 * gh
    if c1 * c2 - c12 * c21 <= 0 or damping >= 0:
        raise Void(f"model linearised about zero has damping {damping:.4g} A F/V: "
                   "it does not oscillate")
    v = simulate(run, name, model_deck(params, params["vl"], name),
                 ["ta", "tb", "tc", "v1_hi", "v1_lo", "v2_hi", "v2_lo", "u_hi", "u_lo"])
    first = (v["tb"] - v["ta"]) / (MODEL_RISES[1] - MODEL_RISES[0])
    second = (v["tc"] - v["tb"]) / (MODEL_RISES[2] - MODEL_RISES[1])
    if not first > 0 or abs(second / first - 1) > MODEL_SETTLED:
        raise Void(f"model periods {first * 1e9:.6g} and {second * 1e9:.6g} ns in its two "
                   "windows: not settled")
    periods = MODEL_RISES[2] - MODEL_RISES[0]
    freq = periods / (v["tc"] - v["ta"])
    wave = read_table(run.folder / f"{name}.dat", ["u1", "u2"])
    return {"freq": freq,
            "amp_1": (v["v1_hi"] - v["v1_lo"]) / 2, "amp_2": (v["v2_hi"] - v["v2_lo"]) / 2,
            "amp_u": (v["u_hi"] - v["u_lo"]) / 2,
            "v1": fit.fundamental(wave["time"], wave["u1"], freq, v["ta"], periods),
            "v2": fit.fundamental(wave["time"], wave["u2"], freq, v["ta"], periods)}


def swing(run, bias):
    """Describing function and model in PASSES alternate passes, each driving the core at the
    limit cycle that the model gave on the pass before. The first drive is the design's swing.

    Returns the last parameters, the tails of the first driven run, the last two model runs
    and the change between them in f, V1 and V2 (shares, keys freq, a1, a2).
    """
    drive = START
    outs = []
    for k in range(PASSES):
        params, tails = describe(run, bias, drive, k)
        if k == 0:
            first_tails = tails
        outs.append(run_model(params, run.folder, f"vdp{k}"))
        drive = drive_of(outs[-1])
    last, before = drive_of(outs[-1]), drive_of(outs[-2])
    moved = {k: abs(last[k] / before[k] - 1) for k in ("freq", "a1", "a2")}
    return params, first_tails, outs[-1], moved


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    void: str = None
    params: dict = None
    model: dict = None


def extract(run):
    """Bias, then the describing function and the model at its own limit cycle.

    Returns a Result; when the figures are void, `void` holds the reason and `figures` what
    was measured before it.
    """
    res = Result()
    bias = simulate(run, "bias", bias_deck(run),
                    BIAS_NODES + ["vchs", "vchw"] + TAIL_NAMES)
    res.figures["vchs_mv"] = 1e3 * bias["vchs"]
    res.figures["vchw_mv"] = 1e3 * bias["vchw"]
    try:
        extract_blocks(run, bias, res)
    except Void as err:
        res.void = str(err)
    return res


def extract_blocks(run, bias, res):
    bias_point(run, bias)
    params, tails, out, moved = swing(run, bias)
    check_tails(bias, tails)
    f = res.figures
    f.update({"residual_1_pct": 100 * params["residual_1"],
              "residual_2_pct": 100 * params["residual_2"],
              "pass_freq_pct": 100 * moved["freq"], "pass_v1_pct": 100 * moved["a1"],
              "pass_v2_pct": 100 * moved["a2"]})
    if max(moved.values()) > PASS_MOVE:
        raise Void(f"the last pass moved the model by {100 * max(moved.values()):.3g} %, "
                   f"more than {100 * PASS_MOVE:g} %: not converged in {PASSES} passes")
    worst = max(params["residual_1"], params["residual_2"])
    if worst > RESIDUAL_SHARE:
        raise Void(f"node residual {100 * worst:.3g} % of the capacitor current, more than "
                   f"{100 * RESIDUAL_SHARE:g} %: the core is not at the model's limit cycle")
    res.params, res.model = params, out
    f.update({"g_us": 1e6 * params["g"], "gh_us": 1e6 * params["gh"], "vl_mv": 1e3 * params["vl"],
              "c1_pf": 1e12 * params["c1"], "c2_pf": 1e12 * params["c2"],
              "c12_ff": 1e15 * params["c12"], "c21_ff": 1e15 * params["c21"],
              "g_a_us": 1e6 * params["g_a"], "g_b_us": 1e6 * params["g_b"],
              "eps": params["gh"] / params["g"] - 2,
              "model_freq_mhz": out["freq"] / 1e6, "model_amp_mv": 1e3 * out["amp_1"],
              "model_v2_mv": 1e3 * out["amp_2"], "model_v12_mv": 1e3 * out["amp_u"]})
    return res


def block_parameters(folder=None):
    """G, Gh, vL, C1, C2 and the transfer capacitances C12, C21 in SI units (keys g, gh, vl,
    c1, c2, c12, c21) for the corner in the environment (signoff's SIGNOFF_* variables),
    simulated in `folder`. run_model takes this dict as it is.

    Raises Void or SimulationError when they cannot be given.
    """
    res = extract(Run.from_env(folder))
    if res.void:
        raise Void(res.void)
    return {k: res.params[k] for k in MODEL_KEYS}


# ---------------------------------------------------------------------------------------------
# Command line

BLOCK_FIGURES = ["vchs_mv", "vchw_mv", "residual_1_pct", "residual_2_pct", "pass_freq_pct",
                 "pass_v1_pct", "pass_v2_pct",
                 "g_us", "gh_us", "vl_mv", "c1_pf", "c2_pf", "c12_ff", "c21_ff"]
MODEL_FIGURES = ["g_a_us", "g_b_us", "eps", "model_freq_mhz", "model_amp_mv", "model_v2_mv",
                 "model_v12_mv"]
OSC_FIGURES = ["freq_mhz", "amp_mv", "v12_mv", "freq_err_pct"]


def bench(mode, run):
    """Run one mode; returns the measure.Report to print."""
    rep = measure.Report()
    osc = start(run, "osc", osc_deck(run)) if mode == "model" else None
    names = BLOCK_FIGURES + (MODEL_FIGURES if mode != "blocks" else [])
    try:
        res = extract(run)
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
