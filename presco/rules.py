# ==============================================================================
# rules.py   kit's Magic rules without the gate-area capacitance
# ==============================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

from presco.wave import InputError

EXTRACT = "ihp-sg13g2-extract.tech"

# Gate poly's area term, to the substrate and to either well. The kit lists it on allpoly, which
# holds the FET types, although the device models already carry the gate capacitance.
AREA = re.compile(r"^(\s*defaultareacap\s+)allpoly(\s+active\s+\S+\s*)$")
OVERLAP = re.compile(r"^(\s*defaultoverlap\s+)allpoly(\s+active\s+[pn]well\s+well\s+\S+\s*)$")

# three variant groups (nominal, high and low cap), three lines each
EXPECTED = 9

HEADER = """\
# ------------------------------------------------------------------------------
# Written by `python3 -m presco.rules` (make rules) from the kit's
# {source}: not the kit's file.
#
# Changed: the gate poly's area cap to the substrate (defaultareacap) and its
# overlap to pwell and nwell (defaultoverlap) now name allpolynonfet in place
# of allpoly, {count} lines of the kit's file: {lines}.
# Why: allpoly holds the FET types, so every MOS gate got the field-oxide area
# cap (87.433 aF/um^2) on top of the gate capacitance that the device model
# already holds, as the kit's own comment above the capacitance lines says it
# should not. The perimeter lines keep allpoly, because extracted devices are
# written with pre_layout=0, which takes the model's own gate fringe out.
# ------------------------------------------------------------------------------
"""


def correct(text, source="rules"):
    """(text with the gate-area lines on non-FET poly, numbers of the changed lines)."""
    out = []
    changed = []
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in (AREA, OVERLAP):
            match = pattern.match(line)
            if match:
                line = f"{match.group(1)}allpolynonfet{match.group(2)}"
                changed.append(number)
                break
        out.append(line)
    if len(changed) != EXPECTED:
        raise InputError(f"{source}: {len(changed)} gate-area lines found, {EXPECTED} expected")
    return "\n".join(out) + "\n", changed


def write(kit, target):
    """Copy the kit's Magic folder to target, with the corrected extraction rules."""
    kit, target = Path(kit), Path(target)
    source = kit / EXTRACT
    if not source.is_file():
        raise InputError(f"{source}: no such file")
    text, changed = correct(source.read_text(), source)
    target.mkdir(parents=True, exist_ok=True)
    for path in kit.iterdir():
        if path.is_file() and path.name != EXTRACT:
            shutil.copyfile(path, target / path.name)
    header = HEADER.format(source=source, count=len(changed),
                           lines=", ".join(str(n) for n in changed))
    (target / EXTRACT).write_text(header + text)
    return changed


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.rules",
                                description="Copy the kit's Magic technology folder, with the gate "
                                            "poly's area and overlap capacitance kept off FET types.")
    p.add_argument("kit", help="the kit's Magic folder (libs.tech/magic)")
    p.add_argument("target", help="folder to write")
    args = p.parse_args(argv)
    try:
        changed = write(args.kit, args.target)
    except (InputError, OSError) as err:
        print(f"presco.rules: error: {err}", file=sys.stderr)
        return 2
    print(f"{args.target}/{EXTRACT}: gate-area lines {', '.join(map(str, changed))} on allpolynonfet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
