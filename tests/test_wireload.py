# ==============================================================================
# test_wireload.py   routing capacitance, top less leaves
# ==============================================================================

from pathlib import Path

import pytest

from presco import wireload
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "wireload"


def rows(leaf_b="leafb", nets=("V1", "CLK")):
    return wireload.routing(CASES / "top.spice", [CASES / "leafa.spice", CASES / f"{leaf_b}.spice"],
                            list(nets), [CASES / "levels.spice"])


def test_routing_is_top_less_leaves():
    (net, whole, inside, route, couple), _ = rows()
    assert net == "V1"
    assert whole == pytest.approx(21.5)
    assert inside == pytest.approx(16.0)   # 11.5 in leaf a (P) and 4.5 in leaf b (P)
    assert route == pytest.approx(5.5)
    # 1.5 fF to CLK in the top, 1 fF of it inside leaf a between P and Q
    assert couple == {"CLK": pytest.approx(0.5), "T_C2": 0.0}


def test_rail_net_itself():
    _, (net, whole, inside, route, couple) = rows()
    assert net == "CLK"
    assert whole == pytest.approx(3.75)
    assert inside == pytest.approx(3.0)
    assert route == pytest.approx(0.75)
    assert "CLK" not in couple


def test_net_missing_from_the_top():
    with pytest.raises(InputError, match="no net V2"):
        rows(nets=("V2",))


def test_leaf_with_other_ports_than_its_instance():
    with pytest.raises(InputError, match="ports"):
        rows(leaf_b="leafb_three_ports")


def test_command_line(capsys):
    code = wireload.main([str(CASES / "top.spice"), str(CASES / "leafa.spice"),
                          str(CASES / "leafb.spice"), "--nets", "V1",
                          "--levels", str(CASES / "levels.spice")])
    out = capsys.readouterr().out
    assert code == 0
    assert "V1" in out and "5.500" in out and "CLK 0.500" in out
