# ==============================================================================
# test_couplings.py   coupling listing of extracted netlists
# ==============================================================================

from pathlib import Path

import pytest

from presco import couplings
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "couplings"


def case(name):
    path = CASES / f"{name}.spice"
    assert path.is_file(), f"{path}: no such case"
    return path


def test_values_with_suffixes():
    assert couplings.value("0.25f") == pytest.approx(2.5e-16)
    assert couplings.value("1.2e-16") == pytest.approx(1.2e-16)
    assert couplings.value("3p") == pytest.approx(3e-12)
    assert couplings.value("2meg") == pytest.approx(2e6)
    with pytest.raises(InputError):
        couplings.value("lots")


def test_known_pairs_in_both_orders():
    rows = couplings.judge(case("known"), [("CLK", "INP", 0.3), ("CLK", "INN", 0.3),
                                           ("INN", "CLK", 0.3), ("T_C2", "INN", 0.3)])
    femto = [row[2] for row in rows]
    assert femto[0] == pytest.approx(0.12)
    assert femto[1] == pytest.approx(0.25)
    assert femto[2] == pytest.approx(0.25)
    # no capacitor between two nets that both exist is no coupling
    assert femto[3] == 0.0


def test_parallel_capacitors_add():
    # 0.4 fF and 0.1 fF on a continuation line, written in both orders
    rows = couplings.judge(case("known"), [("T_C2", "INP", 0.3)])
    assert rows[0][2] == pytest.approx(0.5)


def test_onto_largest_first():
    found = couplings.onto(case("known"), "INP")
    assert [net for net, _ in found] == ["vss", "t_c2", "clk"]
    assert found[0][1] == pytest.approx(2.5)


def test_names_are_case_blind():
    """Magic writes a top's inner nets in lower case and its ports as given."""
    rows = couplings.judge(case("known"), [("clk", "Inp", 0.3)])
    assert rows[0][2] == pytest.approx(0.12)
    assert couplings.onto(case("known"), "inp")[0][0] == "vss"


def test_main_fails_over_budget(capsys):
    assert couplings.main([str(case("known")), "CLK:INP:0.3", "CLK:INN:0.3"]) == 0
    assert couplings.main([str(case("known")), "T_C2:INP:0.3"]) == 1
    assert "OVER BUDGET" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled", "no_subckt", "short_cap", "unknown"])
def test_broken_netlists_fail(name):
    with pytest.raises(InputError):
        couplings.judge(case(name), [("CLK", "INP", 0.3)])


def test_missing_net_or_file_fails():
    with pytest.raises(InputError):
        couplings.judge(case("known"), [("CLKB", "INP", 0.3)])
    with pytest.raises(InputError):
        couplings.judge(CASES / "absent.spice", [("CLK", "INP", 0.3)])
    assert couplings.main([str(case("garbled")), "CLK:INP:0.3"]) == 1
