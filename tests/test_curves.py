# ==============================================================================
# test_curves.py   presco.curves readers on good and broken inputs
# ==============================================================================

import numpy as np
import pytest

from presco import curves
from presco.curves import (InputError, SWEEP_COLUMNS, SWEEP_TEMPS, cv_points, main,
                           mismatch_samples, read_figures, read_sweep, read_values)

VALUES_HEAD = "row,where,value,unit,netlist\n"


# ---------------------------------------------------------------------------------------------
# Inputs


def sweep_text(drop=None, hollow=None, garble=None):
    """A sweep CSV with a known model line (1 MHz + 1e-4 per C) and transistors 0.5 % above."""
    lines = ["# sweep test input", ",".join(SWEEP_COLUMNS)]
    for corner in curves.SWEEP_CORNERS:
        for temp in SWEEP_TEMPS:
            if (corner, temp) == drop:
                continue
            model = 1.0 + 1e-4 * temp
            transistor = "" if temp not in (-20, 27, 85) or (corner, temp) == hollow \
                else f"{1.005 * model:.6f}"
            g = "12x5" if (corner, temp) == garble else "12.5"
            lines.append(f"{corner},{temp},{g},30,80,2,2,{model:.6f},{transistor}")
    return "\n".join(lines) + "\n"


def spec_folder(root, freqs, sigma=None):
    """A spec folder holding tt mismatch samples and a values.csv with their sigma/mean."""
    for k, f in enumerate(freqs, 1):
        run = root / "osc" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"freq_mhz = {f:.10g}\nduty_pct = 50.1\n")
    f = np.asarray(freqs)
    sigma = float(f.std(ddof=1) / f.mean()) if sigma is None else sigma
    (root / "values.csv").write_text(
        VALUES_HEAD + f'sigma,"tt, sigma/mean of 30 samples",{sigma!r},,schematic\n')
    return root


FREQS = 1.0 + 0.01 * np.sin(np.arange(1, 31))


# ---------------------------------------------------------------------------------------------
# Sweep CSV


def test_sweep_reads_known_values(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(sweep_text())
    generator, data = read_sweep(path)
    assert generator == "sweep test input"
    assert data["ss_cold"][85] == pytest.approx((1.0085, 1.005 * 1.0085), rel=1e-6)
    assert data["tt"][30][1] is None
    png = tmp_path / "sweep.png"
    curves.plot_sweep(path, png, "test")
    assert 0 < png.stat().st_size < 100_000


@pytest.mark.parametrize("text, message", [
    (sweep_text().split("\n", 1)[1], "first line"),
    (sweep_text().replace("model_freq_mhz", "model_mhz"), "columns"),
    (sweep_text(garble=("tt", 40)), "not a number"),
    (sweep_text(drop=("ff_hot", 55)), "lacks 55"),
    (sweep_text(hollow=("tt", 85)), "no transistor frequency at 85"),
    (sweep_text().replace("ss_cold,-15", "ss_cold,-17"), "not on the sweep's grid"),
    (sweep_text() + "tt,85,12.5,30,80,2,2,1.0,\n", "twice"),
    (sweep_text().rsplit("\n", 2)[0][:-3] + "\n", "fields"),
    ("", "first line"),
])
def test_sweep_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_sweep(path)


def test_sweep_missing_file_fails_on_the_command_line(tmp_path, capsys):
    status = main(["sweep", str(tmp_path / "none.csv"), str(tmp_path / "x.png"), "--run", "t"])
    assert status == 1
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


# ---------------------------------------------------------------------------------------------
# values.csv and printed figures


def test_values_reads_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEAD + "freq_typ,tt temp=27,1.008,MHz,schematic\n")
    assert read_values(path) == [("freq_typ", "tt temp=27", 1.008, "MHz", "schematic")]


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nfreq_typ,tt,1.0,MHz\n", "header"),
    (VALUES_HEAD + "freq_typ,tt temp=27,1.0o8,MHz,schematic\n", "not a number"),
    (VALUES_HEAD + "freq_typ,tt temp=27,1.008,MHz\n", "fields"),
    (VALUES_HEAD, "no rows"),
])
def test_values_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_values(path)


def test_values_missing_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_values(tmp_path / "values.csv")


def test_figures_refuse_a_garbled_line(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("freq_mhz = 1.0\nduty_pct 50\n")
    with pytest.raises(InputError, match="not a figure"):
        read_figures(path)


# ---------------------------------------------------------------------------------------------
# Mismatch samples


def test_mismatch_samples_in_order(tmp_path):
    freqs = mismatch_samples(spec_folder(tmp_path, FREQS), "tt")
    assert freqs == pytest.approx(FREQS, rel=1e-9)


def test_mismatch_sample_without_figure_gives_its_reason(tmp_path):
    spec = spec_folder(tmp_path, FREQS)
    (spec / "osc" / "tt_sample_7" / "post.log").write_text(
        "# no freq_mhz: no settled window: 3 rising edges of CLK, 21 needed\n")
    with pytest.raises(InputError, match="tt_sample_7.*21 needed"):
        mismatch_samples(spec, "tt")


def test_mismatch_missing_sample(tmp_path):
    with pytest.raises(InputError, match="tt_sample_30"):
        mismatch_samples(spec_folder(tmp_path, FREQS[:29]), "tt")


def test_mismatch_sigma_must_match_values(tmp_path):
    spec = spec_folder(tmp_path, FREQS, sigma=0.0123)
    with pytest.raises(InputError, match="not the same run"):
        mismatch_samples(spec, "tt")


def test_mismatch_without_sigma_row(tmp_path):
    spec = spec_folder(tmp_path, FREQS)
    (spec / "values.csv").write_text(VALUES_HEAD + "freq_typ,tt temp=27,1.0,MHz,schematic\n")
    with pytest.raises(InputError, match="0 values of row sigma"):
        mismatch_samples(spec, "tt")


# ---------------------------------------------------------------------------------------------
# C-V lines


def test_cv_points(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: ngspice\ncv 0 V 0.6 pF\ncv 0.5 V 0.85 pF\ncv 1.0 V 1.8 pF\n")
    v, c = cv_points(path)
    assert list(v) == [0, 0.5, 1.0] and list(c) == [0.6, 0.85, 1.8]


def test_cv_refuses_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cv 0 V 0.6 pF\ncv 0.5 V 0.85\ncv 1.0 V 1.8 pF\n")
    with pytest.raises(InputError, match="garbled"):
        cv_points(path)


# ---------------------------------------------------------------------------------------------
# Supply sweep folders


def vdd_folder(root, points):
    for vdd in points:
        run = root / "spec" / "osc" / f"tt_temp_27.0_vdd_{vdd}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run at tt, {vdd} V, 27 C\n.temp 27\n.param vdd={vdd}\n")
        (run / "post.log").write_text(f"freq_mhz = {1 + 0.001 * vdd}\n")
        (run / "cells.spice").write_text("* cells\n* presco_mcap\n.subckt presco_mcap TOP VSS\n")
    return root


def test_vdd_points(tmp_path):
    vdd, freq, source = curves.vdd_points(vdd_folder(tmp_path, curves.VDD_POINTS))
    assert freq == pytest.approx(1 + 0.001 * vdd)
    assert source == "every block from its schematic"


def test_vdd_missing_point(tmp_path):
    with pytest.raises(InputError, match="supply points"):
        curves.vdd_points(vdd_folder(tmp_path, curves.VDD_POINTS[:-1]))


def test_sweep_typical_row_may_hold_the_transistor_point_alone(tmp_path):
    text = sweep_text().replace("tt,27,12.5,30,80,2,2,1.002700,", "tt,27,,,,,,,")
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    _, data = curves.read_sweep(path)
    assert data["tt"][27][0] is None
    assert data["tt"][27][1] == pytest.approx(1.005 * 1.0027, rel=1e-5)


def test_sweep_empty_model_cell_on_the_grid_fails(tmp_path):
    text = sweep_text().replace("tt,25,12.5,30,80,2,2,1.002500,", "tt,25,,,,,,,")
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(InputError):
        curves.read_sweep(path)
