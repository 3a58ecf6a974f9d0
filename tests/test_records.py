# ==============================================================================
# test_records.py   presco.records on signals with known answers
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from presco.records import (noise_sigma, ota_netlist, noise_summary, parameters_from_lines, period_stats,
                            read_ascii_raw, rising_crossings, spectrum)
from presco.wave import InputError, read_table

CASES = Path(__file__).resolve().parent / "cases"
F = 1.0e6
AMP = 0.1


def case(*parts):
    path = CASES.joinpath(*parts)
    assert path.is_file(), f"{path}: no such case"
    return path


def sine_record(cycles, per_cycle=200, phase=0.3, third_dbc=None, seed=1):
    """A sine of F sampled at seeded uneven times, optionally with a third harmonic."""
    rng = np.random.default_rng(seed)
    n = cycles * per_cycle
    t = np.cumsum(rng.uniform(0.5, 1.5, n)) / (per_cycle * F)
    x = AMP * np.sin(2 * np.pi * F * t + phase)
    if third_dbc is not None:
        x += AMP * 10 ** (third_dbc / 20) * np.sin(3 * (2 * np.pi * F * t + phase))
    return t, x


# ---------------------------------------------------------------------------------------------
# Periods


def test_period_of_a_known_sine():
    t, x = sine_record(300)
    stats = period_stats(rising_crossings(t, x))
    assert stats["periods"] >= 297
    assert stats["mean"] == pytest.approx(1 / F, rel=1e-6)
    assert stats["sigma"] < 1e-4 / F
    assert stats["c2c"] < 1e-4 / F


def test_period_spread_of_known_jitter():
    # Crossing times with white period jitter of 1 ns rms, drawn with a fixed seed.
    rng = np.random.default_rng(7)
    periods = 1 / F + 1e-9 * rng.standard_normal(4000)
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    stats = period_stats(rises)
    assert stats["sigma"] == pytest.approx(1e-9, rel=0.05)
    assert stats["c2c"] == pytest.approx(math.sqrt(2) * 1e-9, rel=0.05)


def test_too_few_periods_fail():
    t, x = sine_record(3)
    with pytest.raises(InputError):
        period_stats(rising_crossings(t, x))


# ---------------------------------------------------------------------------------------------
# Spectrum


def test_spectrum_of_a_known_signal():
    t, x = sine_record(240, third_dbc=-40.0)
    rises = rising_crossings(t, x)
    _, db, harmonics = spectrum(t, x, rises, 200)
    assert harmonics[3] == pytest.approx(-40.0, abs=0.2)
    assert harmonics[2] < -80
    assert db.max() == 0.0


def test_spectrum_needs_its_periods():
    t, x = sine_record(20)
    with pytest.raises(InputError):
        spectrum(t, x, rising_crossings(t, x), 50)


# ---------------------------------------------------------------------------------------------
# Files


def test_garbled_record_fails():
    with pytest.raises(InputError):
        read_table(case("long", "garbage.dat"), ["v12"])
    with pytest.raises(InputError):
        read_table(case("long", "short_row.dat"), ["v12"])


def test_block_parameters():
    text = ("# comment g_us = 1\ng_us = 12.5\ngh_us = 30\nvl_mv = 120\nc1_pf = 2\nc2_pf = 2.1\n"
            "c12_ff = 670\nc21_ff = -36\n")
    p = parameters_from_lines(text + "blocks tt: g_us=12.5, gh_us=30\n")
    assert p == pytest.approx({"g": 12.5e-6, "gh": 30e-6, "vl": 0.12, "c1": 2e-12,
                               "c2": 2.1e-12, "c12": 670e-15, "c21": -36e-15})
    with pytest.raises(InputError):
        parameters_from_lines(text.replace("c2_pf = 2.1\n", ""))
    with pytest.raises(InputError):
        parameters_from_lines(text + "g_us = 13\n")
    with pytest.raises(InputError):
        parameters_from_lines(text.replace("vl_mv = 120", "vl_mv = nan"))
    with pytest.raises(InputError):
        parameters_from_lines(text.replace("c1_pf = 2", "c1_pf = -2"))


def test_noise_density_and_corner():
    """A white density of 1e-24 V^2/Hz with a 20 kHz flicker corner."""
    white, knee = 1e-24, 20e3
    d = noise_summary(read_ascii_raw(case("noise", "known_raw.txt")), "test")
    assert d["white"] == pytest.approx(white * (1 + knee / F), rel=1e-6)
    assert d["corner"] == pytest.approx(knee, rel=0.05)
    assert noise_sigma(1e-24, 20e-9) == pytest.approx(math.sqrt(1e-24 * 25e6))


def test_negative_noise_and_truncated_raw_fail():
    with pytest.raises(InputError, match="negative"):
        noise_summary(read_ascii_raw(case("noise", "negative_raw.txt")), "test")
    with pytest.raises(InputError, match="truncated"):
        read_ascii_raw(case("noise", "truncated_raw.txt"))


def test_ota_netlist_source():
    assert ota_netlist(CASES / "noise" / "cells_extracted.spice") == "extracted"
    assert ota_netlist(CASES / "noise" / "cells_schematic.spice") == "schematic"
    assert ota_netlist(CASES / "noise" / "cells_project.spice") == "extracted"
    for name in ("cells_mixed", "cells_no_limiter"):
        with pytest.raises(InputError):
            ota_netlist(CASES / "noise" / f"{name}.spice")


def test_curve_caption_names_the_extracted_cells(tmp_path):
    from presco.curves import netlist_source
    (tmp_path / "cells.spice").write_text(
        "* presco_mirror, extracted by the project\n.subckt presco_mirror A\n.ends\n"
        "* presco_mcap, extracted by Magic\n.subckt presco_mcap A\n.ends\n")
    assert netlist_source(tmp_path) == "every cell extracted (C only): presco_mirror, presco_mcap"
    (tmp_path / "cells.spice").write_text(
        "* presco_mirror\n.subckt presco_mirror A\n.ends\n"
        "* presco_mcap, extracted by Magic\n.subckt presco_mcap A\n.ends\n")
    assert netlist_source(tmp_path) == "presco_mcap extracted (C only), other blocks schematic"
