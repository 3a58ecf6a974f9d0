# ==============================================================================
# test_make_cases.py   committed cases against their generator
# ==============================================================================

import subprocess
import sys

from tests.make_cases import CASES, files

ROOT = CASES.parents[1]


def test_cases_equal_the_generator_output(tmp_path):
    r = subprocess.run([sys.executable, "-m", "tests.make_cases", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    made, committed = files(tmp_path), files(CASES)
    assert sorted(committed - made) == [], "cases the generator no longer writes"
    assert sorted(made - committed) == [], "cases not written into tests/cases"
    changed = [n for n in sorted(made) if (tmp_path / n).read_bytes() != (CASES / n).read_bytes()]
    assert changed == [], "rerun python3 -m tests.make_cases"


def test_cases_are_small():
    sizes = {n: (CASES / n).stat().st_size for n in files(CASES)}
    assert max(sizes.values()) < 100_000
    assert sum(sizes.values()) < 2_000_000
