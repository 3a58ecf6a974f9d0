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
