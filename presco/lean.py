# ==============================================================================
# lean.py   extracted netlists without their inert dummies
# ==============================================================================

import argparse
import sys
from pathlib import Path

from presco.wave import InputError

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def inert(words):
    """A kit MOS instance whose drain, gate, source and bulk are one net (a dummy)."""
    plain = [w for w in words if "=" not in w]
    if len(plain) < 6 or plain[5].lower() not in DEVICES:
        return False
    return len({n.lower() for n in plain[1:5]}) == 1


def lean(text, source):
    """(text without the inert devices, how many were left out)."""
    out = []
    dropped = 0
    skipping = False
    subckt = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not out and not skipping:
                raise InputError(f"{source}: continuation line before any element")
            if not skipping:
                out.append(line)
            continue
        skipping = False
        if stripped.lower().startswith(".subckt"):
            subckt = True
        if stripped[:1].lower() == "x" and inert(stripped.split()):
            skipping = True
            dropped += 1
            continue
        out.append(line)
    if not subckt:
        raise InputError(f"{source}: no .subckt")
    return "\n".join(out) + "\n", dropped


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.lean",
                                description="Copy extracted netlists, leaving out every MOS "
                                            "device whose four terminals are one net.")
    p.add_argument("source", help="folder of extracted netlists (CELL.spice)")
    p.add_argument("target", help="folder to write to")
    p.add_argument("cells", nargs="+")
    args = p.parse_args(argv)
    target = Path(args.target)
    target.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells:
            path = Path(args.source) / f"{cell}.spice"
            if not path.is_file():
                raise InputError(f"{path}: no such netlist")
            text, dropped = lean(path.read_text(), path)
            (target / f"{cell}.spice").write_text(text)
            print(f"{cell}: {dropped} inert devices left out of {path}")
    except (InputError, OSError) as err:
        print(f"presco.lean: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
