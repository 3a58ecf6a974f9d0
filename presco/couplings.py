# ==============================================================================
# couplings.py   coupling capacitance between nets of an extracted cell
# ==============================================================================

import re
import sys
from pathlib import Path

from presco.wave import InputError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    scale = 1e6 if suffix and suffix.lower() == "meg" else SUFFIX.get((suffix or "").lower(), 1.0)
    return float(number) * scale


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path):
    """(nets, couplings) of one extracted netlist: every net named, and {frozenset(a, b): farads}.

    SPICE names are case-blind and Magic writes a top's inner nets in lower case, so every
    name is kept in lower case."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such netlist")
    nets = set()
    couplings = {}
    subckt = False
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckt = True
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif head.startswith("."):
            continue
        elif head.startswith("c"):
            if len(words) < 4:
                raise InputError(f"{path}: capacitor without two nets and a value: {line!r}")
            a, b = words[1].lower(), words[2].lower()
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                couplings[key] = couplings.get(key, 0.0) + value(words[3])
        elif head.startswith(("x", "m", "r", "d")):
            # nodes, then the model, subcircuit or value, then parameters
            plain = [word for word in words[1:] if "=" not in word]
            nets.update(word.lower() for word in plain[:-1])
        else:
            raise InputError(f"{path}: unknown element: {line!r}")
    if not subckt:
        raise InputError(f"{path}: no .subckt")
    return nets, couplings


def judge(path, pairs):
    """Rows (aggressor, victim, fF, budget fF) for each pair {aggressor, victim, budget}."""
    nets, couplings = read(path)
    rows = []
    for aggressor, victim, budget in pairs:
        for net in (aggressor, victim):
            if net.lower() not in nets:
                raise InputError(f"{path}: no net {net}")
        farads = couplings.get(frozenset((aggressor.lower(), victim.lower())), 0.0)
        rows.append((aggressor, victim, farads * 1e15, budget))
    return rows


def onto(path, victim, floor_ff=0.01):
    """Every coupling onto victim of at least floor_ff, largest first, as (net, fF)."""
    nets, couplings = read(path)
    if victim.lower() not in nets:
        raise InputError(f"{path}: no net {victim}")
    found = []
    for key, farads in couplings.items():
        if victim.lower() in key and farads * 1e15 >= floor_ff:
            other = next(iter(key - {victim.lower()}))
            found.append((other, farads * 1e15))
    return sorted(found, key=lambda item: -item[1])


def parse_pair(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError(f"pair {text!r} is not AGGRESSOR:VICTIM:BUDGET_FF")
    return parts[0], parts[1], float(parts[2])


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m presco.couplings NETLIST AGGRESSOR:VICTIM:BUDGET_FF ... "
              "[--list NET,...]", file=sys.stderr)
        return 2
    path = argv[0]
    listed = []
    pairs = []
    words = iter(argv[1:])
    for word in words:
        if word == "--list":
            listed += next(words, "").split(",")
        else:
            pairs.append(parse_pair(word))
    try:
        rows = judge(path, pairs)
        spread = {net: onto(path, net) for net in listed if net}
    except InputError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    over = 0
    for aggressor, victim, femto, budget in rows:
        verdict = "within budget" if femto <= budget else "OVER BUDGET"
        over += femto > budget
        print(f"coupling {aggressor} -> {victim} = {femto:.4f} fF, budget {budget:g} fF, {verdict}")
    for net, found in spread.items():
        for other, femto in found:
            print(f"onto {net}: {other} {femto:.4f} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
