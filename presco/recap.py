# ==============================================================================
# recap.py   extracted netlists with the corrected rules' capacitors
# ==============================================================================

import argparse
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from presco.wave import InputError

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# gate poly's field-oxide area cap in the kit's rules, aF/um^2
GATE_AREA_AF = 87.433

# per net pair: the removed capacitance may differ from the gate-area sum by this much
TOLERANCE = (0.01e-15, 0.01)

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "extract_flat.tcl"


# ---------------------------------------------------------------------------------------------
# Netlists


def value(word, source):
    """A SPICE number with an optional scale letter."""
    text = word.lower()
    scale = SI.get(text[-1:])
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise InputError(f"{source}: bad value '{word}'") from None


def elements(text, source):
    """(devices as word lists, capacitors as (a, b, farad)) of one flat subcircuit."""
    devices, caps = [], []
    inside = seen = False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if seen:
                raise InputError(f"{source}: more than one .subckt")
            inside = seen = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if head.startswith("+"):
            raise InputError(f"{source}: continuation lines are not read")
        if not inside:
            continue
        if head.startswith("x"):
            if len(words) < 6:
                raise InputError(f"{source}: short device line '{line.strip()}'")
            devices.append(words)
        elif head.startswith("c"):
            if len(words) != 4:
                raise InputError(f"{source}: bad capacitor line '{line.strip()}'")
            caps.append((words[1], words[2], value(words[3], source)))
        else:
            raise InputError(f"{source}: unread element '{line.strip()}'")
    if not devices:
        raise InputError(f"{source}: no devices")
    return devices, caps


def params(words, source):
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words[6:]) if v}


def sizes(words):
    """Model and geometry of a device, without the simulation-only flags."""
    return [words[5]] + sorted(w for w in words[6:] if not w.startswith("pre_layout"))


def lumped(caps, names):
    """Capacitors between named nets, parallel ones summed; those on a net with no name
    (floating metal), within one net, or of no value are left out."""
    pairs = defaultdict(float)
    for a, b, farad in caps:
        if a not in names or b not in names or farad <= 0:
            continue
        x, y = sorted((names[a], names[b]))
        if x != y:
            pairs[(x, y)] += farad
    return dict(pairs)


def same_nets(caps):
    return {n: n for c in caps for n in c[:2]}


# ---------------------------------------------------------------------------------------------
# Net names of the kit extraction


def net_map(flat, named, source):
    """Magic's net names onto the named netlist's, from the devices in their common order."""
    if len(flat) != len(named):
        raise InputError(f"{source}: {len(flat)} devices against {len(named)}")
    names = {}
    for a, b in zip(flat, named):
        if sizes(a) != sizes(b):
            raise InputError(f"{source}: device {a[0]} is {' '.join(sizes(a))} against "
                             f"{b[0]} {' '.join(sizes(b))}")
        for net, name in zip(a[1:5], b[1:5]):
            if names.setdefault(net, name) != name:
                raise InputError(f"{source}: net {net} is both {names[net]} and {name}")
    return names


def signature(caps, net, names):
    """A net's capacitance to each named net."""
    out = defaultdict(float)
    for a, b, farad in caps:
        if net in (a, b):
            other = b if a == net else a
            if other in names:
                out[names[other]] += farad
    return out


def same(x, y):
    keys = set(x) | set(y)
    return bool(keys) and all(abs(x.get(k, 0) - y.get(k, 0)) <= 1e-21 + 1e-5 * abs(y.get(k, 0))
                              for k in keys)


def ports_by_caps(kit_caps, named_caps, ports, names, source):
    """Name the nets that touch no device (a port that only a ring meets) by their
    capacitance to the nets that the devices named."""
    named_nets = set(same_nets(named_caps)) | set(ports)
    left = sorted(named_nets - set(names.values()))
    loose = sorted({n for a, b, _ in kit_caps for n in (a, b)} - set(names))
    identity = {n: n for n in names.values()}
    for net in loose:
        mine = signature(kit_caps, net, names)
        found = [n for n in left if same(mine, signature(named_caps, n, identity))]
        if len(found) > 1:
            raise InputError(f"{source}: net {net} could be any of {', '.join(found)}")
        if found:
            names[net] = found[0]
            left.remove(found[0])
    return names


# ---------------------------------------------------------------------------------------------
# What the corrected rules take out


def gate_area(devices, source):
    """Gate area times the area cap, per (gate, bulk) net pair, in farad."""
    out = defaultdict(float)
    for d in devices:
        gate, bulk = d[2], d[4]
        p = params(d, source)
        if gate != bulk:
            area_um2 = value(p["w"], source) * value(p["l"], source) * 1e12
            out[tuple(sorted((gate, bulk)))] += area_um2 * GATE_AREA_AF * 1e-18
    return dict(out)


def moved(kit_caps, new_caps, devices, source):
    """(removed farad, expected farad) after checking that each net pair lost exactly its
    gates' area term and that no other capacitance moved."""
    names = same_nets(kit_caps + new_caps)
    before, after = lumped(kit_caps, names), lumped(new_caps, names)
    expected = gate_area(devices, source)
    for pair in sorted(set(before) | set(after) | set(expected)):
        delta = before.get(pair, 0) - after.get(pair, 0)
        want = expected.get(pair, 0)
        if abs(delta - want) > TOLERANCE[0] + TOLERANCE[1] * want:
            raise InputError(f"{source}: {pair[0]}-{pair[1]} moved by {delta * 1e15:.4f} fF, "
                             f"its gate area gives {want * 1e15:.4f} fF")
    return sum(before.values()) - sum(after.values()), sum(expected.values())


def recap(kit_flat, named_text, new_flat, source="netlist"):
    """The named netlist with its capacitors replaced by the new rule set's.

    kit_flat and new_flat are Magic's flat extractions of one layout under the two rule sets;
    named_text is the kit extraction as renamed to the schematic's nets."""
    kit_devices, kit_caps = elements(kit_flat, f"{source} (kit rules)")
    new_devices, new_caps = elements(new_flat, f"{source} (new rules)")
    named_devices, named_caps = elements(named_text, f"{source} (named)")
    if [d[1:] for d in kit_devices] != [d[1:] for d in new_devices]:
        raise InputError(f"{source}: the two rule sets gave different devices")
    moved(kit_caps, new_caps, kit_devices, source)
    names = net_map(kit_devices, named_devices, source)
    ports = next(line.split()[2:] for line in named_text.splitlines()
                 if line.lower().startswith(".subckt"))
    names = ports_by_caps(kit_caps, named_caps, ports, names, source)
    if lumped(kit_caps, names).keys() != lumped(named_caps, same_nets(named_caps)).keys():
        raise InputError(f"{source}: the kit extraction's capacitors do not follow the named one's")
    pairs = lumped(new_caps, names)
    out = [line for line in named_text.splitlines()
           if not line.split() or line.split()[0][:1].lower() != "c"]
    ends = max(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    return "\n".join(out[:ends] + cap_lines(pairs) + out[ends:]) + "\n", pairs


def cap_lines(pairs):
    return [f"Cw{i} {a} {b} {farad:.6g}" for i, ((a, b), farad) in enumerate(sorted(pairs.items()))]


# ---------------------------------------------------------------------------------------------
# Magic


def extract(gds, cell, rcfile, work):
    """Magic's flat netlist of one GDS cell under the rules that rcfile loads."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / "flat.spice"
    out.unlink(missing_ok=True)
    env = dict(os.environ, GDS=str(Path(gds).resolve()), CELL=cell)
    with open(work / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(rcfile).resolve()),
                        str(SCRIPT)], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, timeout=600, check=False)
    if not out.is_file():
        raise InputError(f"{gds}: Magic wrote no netlist (see {work / 'extract.log'})")
    return out.read_text()


def run_cells(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        folder = Path(args.matched) / cell
        kit = (folder / "flat.spice").read_text()
        new = extract(folder / "flat.gds", "flat", args.rc, Path(args.work) / cell)
        named = Path(args.named) / f"{cell}.spice"
        text, pairs = recap(kit, named.read_text(), new, str(named))
        removed, expected = moved(elements(kit, cell)[1], elements(new, cell)[1],
                                  elements(kit, cell)[0], cell)
        (out / f"{cell}.spice").write_text(text)
        print(f"{cell}: {sum(pairs.values()) * 1e15:.2f} fF in {len(pairs)} capacitors, "
              f"{removed * 1e15:.2f} fF of gate area left out ({expected * 1e15:.2f} fF "
              f"from W L {GATE_AREA_AF} aF/um2)")


def run_unit(args):
    work = Path(args.work)
    kit = extract(args.gds, args.cell, args.kit_rc, work / "kit")
    new = extract(args.gds, args.cell, args.rc, work / "corrected")
    devices, kit_caps = elements(kit, "kit rules")
    new_devices, new_caps = elements(new, "corrected rules")
    if [d[1:] for d in devices] != [d[1:] for d in new_devices]:
        raise InputError(f"{args.gds}: the two rule sets gave different devices")
    removed, expected = moved(kit_caps, new_caps, devices, args.gds)
    names = same_nets(kit_caps + new_caps)
    before, after = lumped(kit_caps, names), lumped(new_caps, names)
    for d in devices:
        p = params(d, args.gds)
        print(f"device {d[0]}: {d[5]} w={p['w']} l={p['l']}, gate {d[2]}, bulk {d[4]}")
    print(f"{'net pair':<20} {'kit (fF)':>10} {'corrected':>10} {'removed':>10}")
    for pair in sorted(set(before) | set(after)):
        k, c = before.get(pair, 0) * 1e15, after.get(pair, 0) * 1e15
        print(f"{pair[0] + '-' + pair[1]:<20} {k:10.4f} {c:10.4f} {k - c:10.4f}")
    print(f"removed {removed * 1e15:.4f} fF, gate area times {GATE_AREA_AF} aF/um2 "
          f"{expected * 1e15:.4f} fF; no other pair moved")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.recap",
                                description="Extracted netlists with the capacitors of the "
                                            "corrected rules (presco.rules).")
    p.add_argument("--rc", required=True, help="the corrected rules' magicrc")
    p.add_argument("--work", required=True, help="folder for Magic's runs")
    sub = p.add_subparsers(dest="mode", required=True)
    cells = sub.add_parser("cells", help="named netlists of matched cells")
    cells.add_argument("--matched", required=True,
                       help="the match's folder of cells (CELL/flat.gds, CELL/flat.spice)")
    cells.add_argument("--named", required=True, help="folder of the match's named netlists")
    cells.add_argument("--out", required=True)
    cells.add_argument("cells", nargs="+")
    unit = sub.add_parser("unit", help="one layout under both rule sets, compared")
    unit.add_argument("--kit-rc", required=True, help="the kit's magicrc")
    unit.add_argument("gds")
    unit.add_argument("cell")
    args = p.parse_args(argv)
    try:
        (run_cells if args.mode == "cells" else run_unit)(args)
    except (InputError, OSError, subprocess.SubprocessError) as err:
        print(f"presco.recap: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
