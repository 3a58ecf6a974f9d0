# ==============================================================================
# test_acm.py   ACM equations and the sce.dat reader
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from presco import acm
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "sce"
PHIT27 = 0.02586493    # kT/q at 300.15 K, volts


def case(name):
    path = CASES / f"{name}.dat"
    assert path.is_file(), f"{path}: no such case"
    return path


def test_phit():
    assert acm.phit(27.0) == pytest.approx(PHIT27, rel=1e-6)


def test_h_exact_points():
    # h(3) = 0 and h(8) = 1 + ln 2
    assert acm.h(3.0) == pytest.approx(0.0, abs=1e-12)
    assert acm.h(8.0) == pytest.approx(1.0 + math.log(2.0), rel=1e-12)


def test_h_limits():
    # ln(i/2) - 1 in weak inversion, sqrt(i) in strong inversion
    assert acm.h(1e-6) == pytest.approx(math.log(5e-7) - 1.0, abs=1e-5)
    assert acm.h(1e6) == pytest.approx(1004.9073, abs=1e-3)
    with pytest.raises(ValueError):
        acm.h(0.0)


def test_tapped_weak_asymptote():
    # eq. 11 at i_f << 1 gives phit ln 5 for r = 4, not ln(1 + 1/4)
    v = acm.vch_tapped(1e-7, 4.0, PHIT27)
    assert v == pytest.approx(PHIT27 * math.log(5.0), rel=1e-5)
    assert acm.vch_tapped_weak(4.0, PHIT27) == pytest.approx(0.041627, rel=1e-4)


def test_tapped_strong_asymptote():
    # eq. 11 at i_f >> 1 gives sqrt(i_f) (1 - 1/sqrt(1 + r)) = 552.79 for r = 4
    v = acm.vch_tapped(1e6, 4.0, 1.0)
    assert v == pytest.approx(552.79, rel=0.01)


def test_weak_pair_eq12():
    # phit ln(6 * 11) = 108.37 mV at 27 C for r = 5, and 13.4 mV for the swapped ratio 1/5
    assert acm.vch_weak_pair(5.0, PHIT27) == pytest.approx(0.108365, rel=1e-4)
    assert acm.vch_weak_pair(0.2, PHIT27) == pytest.approx(0.013418, rel=1e-3)


def test_eq13_typed():
    # (1 + 4) / (sqrt(5) - 1)^2 * ln(66)^2 = 3.27254 * 17.5532 = 57.444
    assert acm.if_eq13(4.0, 5.0) == pytest.approx(57.444, rel=1e-4)
    # swapped ratios give 6 / (sqrt(6) - 1)^2 * ln(45)^2 = 41.4
    assert acm.if_eq13(5.0, 4.0) == pytest.approx(41.39, rel=2e-3)


def test_exact_balance():
    # 35.27 for r1 = 4 and r2 = 5, below the 57.4 of eq. 13
    i = acm.if_exact(4.0, 5.0)
    assert i == pytest.approx(35.27, abs=0.05)
    assert acm.vch_tapped(i, 4.0, PHIT27) == pytest.approx(acm.vch_weak_pair(5.0, PHIT27), rel=1e-9)


def test_inversion_round_trip():
    for i in (0.5, 10.0, 35.0, 400.0):
        v = acm.vch_tapped(i, 4.0, PHIT27)
        assert acm.if_from_vch(v, 4.0, PHIT27) == pytest.approx(i, rel=1e-8)


def test_inversion_below_weak_floor_fails():
    with pytest.raises(ValueError):
        acm.if_from_vch(0.030, 4.0, PHIT27)     # below phit ln 5 = 41.6 mV


def test_sce_file_known():
    """VCHS of i_f = 30 at 27 C, with 1 uA in ix."""
    i_true = 30.0
    fig = acm.sce_figures(case("known"))
    assert fig["if_sim"] == pytest.approx(i_true, rel=1e-6)
    # balance at 46.91 with the schematic's S2/S1 = 3 and S5/S4 = 5
    assert fig["if_pred"] == pytest.approx(46.91, abs=0.05)
    assert fig["if_ratio"] == pytest.approx(30.0 / fig["if_pred"], rel=1e-9)
    assert fig["ix_ua"] == pytest.approx(1.0, rel=1e-6)


def test_sce_file_temperature_used():
    # the same VCHS at 85 C is a lower level
    assert acm.sce_figures(case("hot"))["if_sim"] < 25.0


def test_sce_file_missing(tmp_path):
    with pytest.raises(InputError):
        acm.sce_figures(tmp_path / "sce.dat")


def test_sce_file_garbled():
    with pytest.raises(InputError):
        acm.sce_figures(case("garbled"))


def test_sce_file_missing_column():
    """The temperature column is named temp, not tk."""
    with pytest.raises(InputError):
        acm.sce_figures(case("missing_column"))


def test_sce_file_dead_extractor():
    with pytest.raises(InputError):
        acm.sce_figures(case("dead"))


def test_cli_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert acm.main(["sce"]) == 1
    assert acm.main([]) == 2


def _units(sch_text, name):
    """Units of instance NAME or NAME[k-1:0], or None."""
    m = re.search(r"name=" + name + r"(\[(\d+):0\])?[ }]", sch_text)
    if not m:
        return None
    return int(m.group(2)) + 1 if m.group(1) else 1


def _effective(sch_text, name):
    """Units of NAME, counting its strings of two (NAME + A over NAME + B) as half a unit each."""
    n = _units(sch_text, name)
    if n is not None:
        return n
    top, bottom = _units(sch_text, name + "A"), _units(sch_text, name + "B")
    assert top is not None and top == bottom, f"{name} not in the schematic"
    return top / 2


def test_sizes_follow_the_schematic():
    # acm's unit counts must follow the drawn extractor
    sch = (Path(__file__).resolve().parents[1] / "xschem" / "presco_sce_core.sch").read_text()
    assert _effective(sch, "MS1") == acm.STRONG_S1_UNITS
    assert _effective(sch, "MS2") == acm.STRONG_S2_UNITS
    assert _effective(sch, "MW4A") == _effective(sch, "MW4B") == acm.WEAK_S4_UNITS
    assert _effective(sch, "MW5A") == _effective(sch, "MW5B") == acm.WEAK_S5_UNITS
