# ==============================================================================
# test_rules.py   corrected copy of the kit's extraction rules
# ==============================================================================

from pathlib import Path

import pytest

from presco import rules
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "rules"


def test_area_and_overlap_lines_only():
    text = (CASES / "extract_excerpt.tech").read_text()
    out, changed = rules.correct(text)
    assert len(changed) == 9
    assert out.count("allpolynonfet") == 9
    for line in out.splitlines():
        if "allpolynonfet" in line:
            assert line.split()[0] in ("defaultareacap", "defaultoverlap")
            assert line.split()[-1] == "87.433"
    # perimeter, sidewall and metal-over-gate lines keep allpoly
    assert out.count("defaultperimeter   allpoly active 44.537") == 3
    assert out.count("defaultsideoverlap allpoly active pwell well  44.537") == 3
    assert out.count("defaultoverlap     allm1 metal1 allpoly active 78.653") == 3
    assert len(out.splitlines()) == len(text.splitlines())


def test_missing_variant_fails():
    with pytest.raises(InputError, match="6 gate-area lines found, 9 expected"):
        rules.correct((CASES / "extract_two_variants.tech").read_text())


def test_write_copies_the_folder(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / rules.EXTRACT).write_text((CASES / "extract_excerpt.tech").read_text())
    (kit / "ihp-sg13g2.magicrc").write_text("tech load here\n")
    target = tmp_path / "out"
    assert rules.main([str(kit), str(target)]) == 0
    assert (target / "ihp-sg13g2.magicrc").read_text() == "tech load here\n"
    written = (target / rules.EXTRACT).read_text()
    assert written.startswith("# ---")
    assert "Written by `python3 -m presco.rules`" in written
    assert written.count("allpolynonfet active") == 9


def test_no_kit_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none"), str(tmp_path / "out")]) == 2
