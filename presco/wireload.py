# ==============================================================================
# wireload.py   routing capacitance of top nets, top less leaves
# ==============================================================================

import argparse
import sys
from pathlib import Path

from presco.couplings import logical_lines, read
from presco.wave import InputError

# Net names are compared in lower case, as read() keeps them.
LEVELS = ["spice/presco_sce.spice", "spice/presco_osc.spice", "spice/presco_top.spice"]
TOP = "presco_top"
RAILS = ("clk", "t_c2")


def subcircuits(paths):
    """{name: (ports, [(instance, cell, nodes)])} of the SPICE levels."""
    found = {}
    for path in paths:
        name = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                found[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif head == ".ends":
                name = None
            elif name and head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                found[name][1].append((words[0].lower(), plain[-1],
                                       [n.lower() for n in plain[:-1]]))
    return found


def leaf_pins(levels, leaves):
    """{top net: [(instance path, leaf cell, leaf port)]} of presco_top flattened down to its leaves."""
    pins = {}

    def walk(cell, binding, path):
        ports, instances = levels[cell]
        for instance, child, nodes in instances:
            net = [binding.get(n, f"{path}{n}") for n in nodes]
            if child in levels:
                walk(child, dict(zip(levels[child][0], net)), f"{path}{instance}_")
            elif child in leaves:
                if len(nodes) != len(leaves[child]):
                    raise InputError(f"{path}{instance}: {len(nodes)} nodes on {child}, "
                                     f"which has {len(leaves[child])} ports")
                for port, top_net in zip(leaves[child], net):
                    pins.setdefault(top_net, []).append((path + instance, child, port))

    if TOP not in levels:
        raise InputError(f"no .subckt {TOP} in the SPICE levels")
    walk(TOP, {p: p for p in levels[TOP][0]}, "")
    return pins


def ports_of(path):
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            return words[1], [w.lower() for w in words[2:] if "=" not in w]
    raise InputError(f"{path}: no .subckt")


def total(couplings, net, others=None):
    return sum(c for pair, c in couplings.items()
               if net in pair and (others is None or (set(pair) - {net}) & others))


def routing(top_netlist, leaf_netlists, nets, levels=LEVELS):
    """Rows (net, top fF, leaves fF, routing fF, {rail: routing coupling fF})."""
    leaves = {}
    caps = {}
    for path in leaf_netlists:
        cell, ports = ports_of(path)
        leaves[cell] = ports
        caps[cell] = read(path)[1]
    pins = leaf_pins(subcircuits(levels), leaves)
    top_nets, top_caps = read(top_netlist)
    rows = []
    for name in nets:
        net = name.lower()
        if net not in top_nets:
            raise InputError(f"{top_netlist}: no net {name}")
        if net not in pins:
            raise InputError(f"net {name} reaches no leaf of the SPICE levels")
        inside = sum(total(caps[cell], port) for _, cell, port in pins[net])
        whole = total(top_caps, net)
        couple = {}
        for rail in RAILS:
            if rail == net:
                continue
            own = 0.0
            for instance, cell, port in pins[net]:
                for other_instance, _, rail_port in pins.get(rail, []):
                    if other_instance == instance:
                        own += caps[cell].get(frozenset((port, rail_port)), 0.0)
            couple[rail.upper()] = (top_caps.get(frozenset((net, rail)), 0.0) - own) * 1e15
        rows.append((name, whole * 1e15, inside * 1e15, (whole - inside) * 1e15, couple))
    return rows


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m presco.wireload",
                                description="Routing capacitance of top nets: the flat top "
                                            "extraction less each leaf's own extraction.")
    p.add_argument("top", help="flat extraction of presco_top")
    p.add_argument("leaves", nargs="+", help="extraction of each leaf cell")
    p.add_argument("--nets", default="V1,V2,T_C2,CLK")
    p.add_argument("--levels", default=",".join(LEVELS), help="SPICE levels above the leaves")
    args = p.parse_args(argv)
    try:
        rows = routing(args.top, args.leaves, args.nets.split(","), args.levels.split(","))
    except (InputError, OSError) as err:
        print(f"presco.wireload: error: {err}", file=sys.stderr)
        return 2
    print(f"top:    {args.top}")
    print(f"leaves: {', '.join(args.leaves)}")
    print(f"{'net':6} {'top fF':>9} {'leaves fF':>10} {'routing fF':>11}  coupling apart (fF)")
    for net, whole, inside, route, couple in rows:
        apart = ", ".join(f"{rail} {c:.3f}" for rail, c in couple.items())
        grounded = route - sum(couple.values())
        print(f"{net:6} {whole:9.3f} {inside:10.3f} {route:11.3f}  {apart}; grounded {grounded:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
