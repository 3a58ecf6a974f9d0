# ==============================================================================
# test_curves.py   presco.curves readers on good and broken inputs
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from presco import curves
from presco.curves import (InputError, cv_points, main, mismatch_samples, read_figures,
                           read_sweep, read_values)

CASES = Path(__file__).resolve().parent / "cases"
FREQS = 1.0 + 0.01 * np.sin(np.arange(1, 31))


def case(*parts):
    path = CASES.joinpath(*parts)
    assert path.exists(), f"{path}: no such case"
    return path


# ---------------------------------------------------------------------------------------------
# Sweep CSV


def test_sweep_reads_known_values(tmp_path):
    """A model line of 1 MHz + 1e-4 per C, and transistors 0.5 % above it."""
    path = case("sweep", "good.csv")
    generator, data = read_sweep(path)
    assert generator == "sweep test input"
    assert data["ss_cold"][85] == pytest.approx((1.0085, 1.005 * 1.0085), rel=1e-6)
    assert data["tt"][30][1] is None
    png = tmp_path / "sweep.png"
    curves.plot_sweep(path, png, "test")
    assert 0 < png.stat().st_size < 100_000


@pytest.mark.parametrize("name, message", [
    ("no_comment", "first line"),
    ("bad_columns", "columns"),
    ("garbled_number", "not a number"),
    ("lacks_55", "lacks 55"),
    ("hollow_85", "no transistor frequency at 85"),
    ("off_grid", "not on the sweep's grid"),
    ("twice", "twice"),
    ("short_row", "fields"),
    ("empty", "first line"),
])
def test_sweep_refuses_garbled(name, message):
    with pytest.raises(InputError, match=message):
        read_sweep(case("sweep", f"{name}.csv"))


def test_sweep_missing_file_fails_on_the_command_line(tmp_path, capsys):
    status = main(["sweep", str(tmp_path / "none.csv"), str(tmp_path / "x.png"), "--run", "t"])
    assert status == 1
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


# ---------------------------------------------------------------------------------------------
# values.csv and printed figures


def test_values_reads_rows():
    rows = read_values(case("values", "good.csv"))
    assert rows == [("freq_typ", "tt temp=27", 1.008, "MHz", "schematic")]


@pytest.mark.parametrize("name, message", [
    ("old_header", "header"),
    ("garbled_number", "not a number"),
    ("short_row", "fields"),
    ("no_rows", "no rows"),
])
def test_values_refuses_garbled(name, message):
    with pytest.raises(InputError, match=message):
        read_values(case("values", f"{name}.csv"))


def test_values_missing_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_values(tmp_path / "values.csv")


def test_figures_refuse_a_garbled_line():
    with pytest.raises(InputError, match="not a figure"):
        read_figures(case("figures", "garbled.log"))


# ---------------------------------------------------------------------------------------------
# Mismatch samples


def test_mismatch_samples_in_order():
    freqs = mismatch_samples(case("mismatch", "good"), "tt")
    assert freqs == pytest.approx(FREQS, rel=1e-9)


def test_mismatch_sample_without_figure_gives_its_reason():
    with pytest.raises(InputError, match="tt_sample_7.*21 needed"):
        mismatch_samples(case("mismatch", "sample_7_no_figure"), "tt")


def test_mismatch_missing_sample():
    with pytest.raises(InputError, match="tt_sample_30"):
        mismatch_samples(case("mismatch", "missing_sample"), "tt")


def test_mismatch_sigma_must_match_values():
    """values.csv gives a sigma/mean of 0.0123, which the samples do not."""
    with pytest.raises(InputError, match="not the same run"):
        mismatch_samples(case("mismatch", "other_sigma"), "tt")


def test_mismatch_without_sigma_row():
    with pytest.raises(InputError, match="0 values of row sigma"):
        mismatch_samples(case("mismatch", "no_sigma_row"), "tt")


# ---------------------------------------------------------------------------------------------
# C-V lines


def test_cv_points():
    v, c = cv_points(case("cv", "good.log"))
    assert list(v) == [0, 0.5, 1.0] and list(c) == [0.6, 0.85, 1.8]


def test_cv_refuses_garbled():
    with pytest.raises(InputError, match="garbled"):
        cv_points(case("cv", "garbled.log"))


# ---------------------------------------------------------------------------------------------
# Supply sweep folders


def test_vdd_points():
    """Runs at tt, 27 C, each at 1 MHz + 1 kHz per volt."""
    vdd, freq, source = curves.vdd_points(case("vdd", "good"))
    assert freq == pytest.approx(1 + 0.001 * vdd)
    assert source == "every block from its schematic"


def test_vdd_missing_point():
    with pytest.raises(InputError, match="supply points"):
        curves.vdd_points(case("vdd", "missing_point"))


def test_sweep_typical_row_may_hold_the_transistor_point_alone():
    _, data = curves.read_sweep(case("sweep", "typical_alone.csv"))
    assert data["tt"][27][0] is None
    assert data["tt"][27][1] == pytest.approx(1.005 * 1.0027, rel=1e-5)


def test_sweep_empty_model_cell_on_the_grid_fails():
    with pytest.raises(InputError):
        curves.read_sweep(case("sweep", "empty_model_cell.csv"))


# ---------------------------------------------------------------------------------------------
# Captions of the top's curves


def test_caption_names_the_flat_top():
    assert curves.netlist_source(case("top")) == "the flat presco_top layout extracted (C only)"


def test_supply_ramp_read_from_the_deck():
    assert curves.supply_ramp(case("top", "ramp")) == pytest.approx(10e-6)
    with pytest.raises(InputError, match="no VDD ramp"):
        curves.supply_ramp(case("top", "no_ramp"))
