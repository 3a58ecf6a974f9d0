# ==============================================================================
# test_lean.py   inert dummies left out of extracted netlists
# ==============================================================================

from pathlib import Path

import pytest

from presco import lean
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "lean"


def test_inert_devices_only():
    text, dropped = lean.lean((CASES / "presco_demo.spice").read_text(), "demo")
    assert dropped == 2
    kept = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    # X3 has drain and source on one net but its gate apart, so it stays
    assert kept == ["X0", "X3", "Cw0"]
    assert "+ as=1p" not in text
    assert text.startswith("* presco_demo, extracted by Magic\n")


def test_no_subckt_fails():
    with pytest.raises(InputError, match="no .subckt"):
        lean.lean((CASES / "no_subckt.spice").read_text(), "no_subckt")


def test_command_line(tmp_path, capsys):
    assert lean.main([str(CASES), str(tmp_path), "presco_demo"]) == 0
    assert "2 inert devices" in capsys.readouterr().out
    assert (tmp_path / "presco_demo.spice").is_file()
    assert lean.main([str(CASES), str(tmp_path), "presco_missing"]) == 2


def test_parallel_units_join():
    text, before, after = lean.merge((CASES / "presco_par.spice").read_text())
    assert (before, after) == (5, 3)  # X4 and X5 are not counted: they may not join
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices[0] == "X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u m=3"
    assert devices[1].startswith("X2 ") and " m=" not in devices[1]
    # a continued unit and one with m of its own stay as written
    assert "X4 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u\n+ as=1p ps=4u w=1u l=0.5u" in text
    assert devices[3].endswith("w=1u l=0.5u m=2")
    # the second subcircuit's unit is its own
    assert devices[4] == "X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u"
    assert "Cw0 A VSS 1.5e-15" in text
