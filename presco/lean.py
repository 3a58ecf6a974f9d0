# ==============================================================================
# lean.py   extracted netlists without their inert dummies, parallel devices merged
# ==============================================================================
# A drawn array extracts as one instance a unit. Units on the same four nets with the same
# parameters are one device with m units: the kit's model scales every current and charge by m
# and its mismatch sigma by 1/sqrt(m W L), as for m separate units, and the simulator evaluates
# the device once.

import argparse
import sys
from pathlib import Path

from presco.wave import InputError

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def kit_mos(words):
    """The plain words (name, four nets, model) of a kit MOS instance, or None."""
    plain = [w for w in words if "=" not in w]
    if len(plain) < 6 or plain[5].lower() not in DEVICES:
        return None
    return plain


def inert(words):
    """A kit MOS instance whose drain, gate, source and bulk are one net (a dummy)."""
    plain = kit_mos(words)
    return plain is not None and len({n.lower() for n in plain[1:5]}) == 1


def unit_key(element):
    """The nets, model and parameters of a one-line kit MOS instance without m, or None."""
    if len(element) != 1:
        return None
    words = element[0].split()
    plain = kit_mos(words)
    if (plain is None or len(plain) != 6 or words[0][:1].lower() != "x"
            or any(w.lower().startswith("m=") for w in words)):
        return None
    return tuple(w.lower() for w in words[1:])


def merge(text):
    """(text with the parallel units of each subcircuit joined, devices before, after)."""
    elements = []
    for line in text.splitlines():
        if line.strip().startswith("+") and elements:
            elements[-1].append(line)
        else:
            elements.append([line])
    out, slots = [], {}
    before = 0
    for element in elements:
        if element[0].strip().lower().startswith((".subckt", ".ends")):
            slots = {}
        key = unit_key(element)
        if key is None:
            out.append(element)
            continue
        before += 1
        if key in slots:
            slots[key]["m"] += 1
        else:
            slots[key] = {"line": element[0].rstrip(), "m": 1}
            out.append(slots[key])
    lines, after = [], 0
    for item in out:
        if isinstance(item, dict):
            after += 1
            lines.append(item["line"] + (f" m={item['m']}" if item["m"] > 1 else ""))
        else:
            lines.extend(item)
    return "\n".join(lines) + "\n", before, after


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
                                            "device whose four terminals are one net and "
                                            "joining parallel units into one device with m.")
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
            text, before, after = merge(text)
            (target / f"{cell}.spice").write_text(text)
            print(f"{cell}: {dropped} inert devices left out of {path}, {before} devices "
                  f"joined into {after}")
    except (InputError, OSError) as err:
        print(f"presco.lean: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
