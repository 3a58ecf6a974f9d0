# ==============================================================================
# test_model_df.py   describing-function mapping on a synthetic core
# ==============================================================================

import math

import numpy as np
import pytest

from presco import model
from presco.model import SimulationError

DRIVE = {"freq": 1.01e6, "a1": 0.159, "a2": 0.123, "lag": 0.75}
CORE = {"g_a": 12.6e-6, "c_a": -150e-15, "g_b": 12.5e-6, "c_b": -160e-15,
        "gh": 29e-6, "vl": 0.111, "c_n": -610e-15,
        "mcap": 1.72e-12, "k11": 25e-15, "k12": 24e-15, "k22": 114e-15, "k21": 120e-15}


def write_run(path, drive, core, scale, flip=None):
    """A driven run of a core whose elements are known, on uneven time points."""
    w = 2 * math.pi * drive["freq"]
    t = np.sort(np.random.default_rng(2).uniform(0, model.DF_RUN / drive["freq"], 3000))
    t = np.concatenate(([0.0], t, [model.DF_RUN / drive["freq"]]))
    u1 = scale * drive["a1"] * np.sin(w * t)
    u2 = scale * drive["a2"] * np.sin(w * t - drive["lag"])
    du1 = scale * drive["a1"] * w * np.cos(w * t)
    du2 = scale * drive["a2"] * w * np.cos(w * t - drive["lag"])
    u = u1 - u2
    cols = {
        "u1": u1, "u2": u2,
        "i_la": -(core["g_a"] * u1 + core["c_a"] * du1),
        "i_lb": core["g_b"] * u + core["c_b"] * (du1 - du2),
        "i_nl": core["gh"] * u * (1 - (u / (2 * core["vl"])) ** 2) + core["c_n"] * (du1 - du2),
        "i_lbp": 0 * t, "i_mc1": -core["mcap"] * du1, "i_w1": -10e-15 * du1,
        "i_cmp": -(core["k11"] * du1 - core["k12"] * du2),
        "i_nln": 0 * t, "i_mc2": -core["mcap"] * du2, "i_w2": -10e-15 * du2,
        "i_cmn": -(core["k22"] * du2 - core["k21"] * du1),
    }
    cols["d1"] = sum(cols[f"i_{n}"] for n in model.NODE_1)
    cols["d2"] = sum(cols[f"i_{n}"] for n in model.NODE_2)
    if flip:
        cols[flip] = -cols[flip]
    names = ["time", *model.DF_COLUMNS]
    rows = np.column_stack([t] + [cols[n] for n in model.DF_COLUMNS])
    path.write_text(" ".join(names) + "\n"
                    + "".join(" ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))


class Done:
    def poll(self):
        return 0


@pytest.fixture
def core_run(tmp_path, monkeypatch):
    def go(core=CORE, flip=None):
        def start(run, name, text):
            scale = model.LIMITER_SCALE if name.endswith("s") else 1.0
            write_run(tmp_path / f"{name}.dat", DRIVE, core, scale, flip)
            return Done()

        monkeypatch.setattr(model, "start", start)
        monkeypatch.setattr(model, "finish", lambda run, name, proc, wants: {})
        run = model.Run(folder=tmp_path, header=tmp_path, netlist=tmp_path)
        bias = {n: 0.0 for n in model.BIAS_NODES}
        return model.describe(run, bias, DRIVE, 0)[0]
    return go


def test_mapping_recovers_the_core(core_run):
    p = core_run()
    c = CORE
    assert p["g"] == pytest.approx(math.sqrt(c["g_a"] * c["g_b"]), rel=1e-4)
    assert p["g_a"] == pytest.approx(c["g_a"], rel=1e-4)
    assert p["gh"] == pytest.approx(c["gh"], rel=1e-3)
    assert p["vl"] == pytest.approx(c["vl"], rel=1e-3)
    assert p["c1"] == pytest.approx(c["c_a"] - c["c_n"] + c["mcap"] + 10e-15 + c["k11"], rel=1e-3)
    assert p["c12"] == pytest.approx(-c["c_n"] + c["k12"], rel=1e-3)
    assert p["c2"] == pytest.approx(c["c_b"] + c["mcap"] + 10e-15 + c["k22"], rel=1e-3)
    assert p["c21"] == pytest.approx(c["c_b"] + c["k21"], rel=1e-3)


def test_limiter_phase_sign_caught(core_run):
    # the limiter's phase with the wrong sign moves C1 and C12 by twice its share
    p = core_run()
    q = core_run(dict(CORE, c_n=-CORE["c_n"]))
    assert q["c1"] - p["c1"] == pytest.approx(2 * CORE["c_n"], rel=1e-3)
    assert q["c12"] - p["c12"] == pytest.approx(2 * CORE["c_n"], rel=1e-3)


def test_unread_pin_stops_the_bench(core_run):
    with pytest.raises(SimulationError, match="not read"):
        core_run(flip="i_cmp")


def test_decks_carry_the_levels_wire_loads(tmp_path):
    """The model's decks build the core from its leaves, so their wire loads must be the SPICE
    levels' own, read from those files."""
    loads = model.wire_loads()
    assert set(loads) == {"XW1", "XW2", "XWC2", "XWCK"}
    osc = (model.ROOT / "spice" / "presco_osc.spice").read_text()
    assert f"XW1 V1 VSS cparasitic C={loads['XW1']}" in osc
    assert f"XW2 V2 VSS cparasitic C={loads['XW2']}" in osc
    run = model.Run(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", corner="tt")
    bias = {n: 1.0 for n in model.BIAS_NODES}
    for deck in (model.bias_deck(run), model.held_core(run, bias, "test")):
        assert f"xw1 " in deck and f"cparasitic C={loads['XW1']}" in deck
        assert f"cparasitic C={loads['XWC2']}" in deck and f"cparasitic C={loads['XWCK']}" in deck
