#!/usr/bin/env python3
# ============================================================================
# coupling.py  flat core capacitance against the sum of its leaves
# ============================================================================
"""Compare the capacitance of every signal net in the flat extraction of a
core with the sum of the same net in the extracted leaves that hold it.

A net's capacitance is every capacitor touching it, counted whole, plus the
zero-bias junction capacitance of the drains and sources on it. A core net
joined to a leaf port takes the leaf's capacitance on that port, once for
every instance, and a net inside an instance (x1_n in the flat netlist)
takes the leaf's capacitance on n. VDD and VSS are supplies and are not
compared. Names match without regard to case.

The difference is (flat - leaves) / leaves in percent. A positive one is
capacitance that no leaf holds, such as coupling across a leaf edge or a
wire drawn in the core cell. A negative one is something counted in two
leaves, such as a contact shared with a mirrored neighbour. The largest of
each is printed as a positive percentage (coupling_over_pct and
coupling_under_pct), with its net, and 0 when no net lies on that side.

The exit status is 2 when the netlists can't be compared: a missing file,
a line that isn't read, a netlist without capacitors, a leaf cell with no
extracted netlist, a device placed in the core schematic, or a net found
on one side only.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ----------------------------------------------------------------------------
# junction coefficients
# ----------------------------------------------------------------------------
# Zero-bias junction capacitance in F/m2 (cjorbot) and F/m (cjorsti), from
# ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib (models
# sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp). The typical corner in
# cornerMOSlv.lib (mos_tt) scales both by 1.0.
JUNCTION = {
    "sg13_lv_nmos": (0.97636e-3, 2.5279e-11),
    "sg13_lv_pmos": (0.86306e-3, 3.1915e-11),
}
# The gate-edge part (cjorgat times w) is left out because w is the same in
# the flat core and in the leaf.

SUPPLIES = {"vdd", "vss"}

SCALE  = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

EXIT_UNJUDGED = 2


class Unjudged(Exception):
    pass


# ----------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------
def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise Unjudged(f"{where}: unreadable value {text!r}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def statements(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unjudged(f"{path}: {error.strerror}")

    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not joined:
                raise Unjudged(f"{path}:{number}: continuation with nothing before it")
            joined[-1][1].extend(" ".join(words)[1:].split())
        else:
            joined.append((f"{path}:{number}", words))
    return joined


def read_netlist(path):
    """Return the subcircuits of a file as dicts, keyed by lower-case name."""
    subcircuits = {}
    current = None
    for where, words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) >= 2:
            if any("=" in word for word in words):
                raise Unjudged(f"{where}: parameters on .subckt are not read")
            current = {"name": words[1], "ports": words[2:], "capacitors": [],
                       "elements": [], "where": where}
        elif keyword == ".ends" and current is not None:
            subcircuits[current["name"].lower()] = current
            current = None
        elif keyword == ".end" and current is None:
            pass
        elif keyword.startswith("c") and current is not None and len(words) == 4:
            current["capacitors"].append((words[1], words[2], value(words[3], where)))
        elif keyword.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2 or any(word.count("=") != 1 for word in words[1:] if "=" in word):
                raise Unjudged(f"{where}: unparsed line: {' '.join(words)}")
            current["elements"].append((words[0], nodes[:-1], nodes[-1], parameters, where))
        else:
            raise Unjudged(f"{where}: unparsed line: {' '.join(words)}")

    if current is not None:
        raise Unjudged(f"{current['where']}: .subckt {current['name']} has no .ends")
    if not subcircuits:
        raise Unjudged(f"{path}: no .subckt")
    return subcircuits


# ----------------------------------------------------------------------------
# capacitance per net
# ----------------------------------------------------------------------------
def net_capacitance(subcircuit, path):
    """Return {lower-case net: farads} for one extracted subcircuit."""
    if not subcircuit["capacitors"]:
        raise Unjudged(f"{path}: {subcircuit['name']} holds no capacitors")

    total = defaultdict(float)
    for first, second, farads in subcircuit["capacitors"]:
        for net in {first.lower(), second.lower()}:
            total[net] += farads

    for name, nodes, model, parameters, where in subcircuit["elements"]:
        if model.lower() not in JUNCTION or len(nodes) != 4:
            raise Unjudged(f"{where}: {name} is not a four-terminal {' or '.join(JUNCTION)}")
        per_area, per_perimeter = JUNCTION[model.lower()]
        sizes = {}
        for key in ("ad", "pd", "as", "ps"):
            if key not in parameters:
                raise Unjudged(f"{where}: {name} has no {key}=")
            sizes[key] = value(parameters[key], where)
        count = value(parameters.get("m", "1"), where)
        # Gates and bodies are entered at zero, so that a net with no
        # capacitor at all is reported instead of missed.
        for net in nodes:
            total[net.lower()] += 0.0
        drain, source = nodes[0].lower(), nodes[2].lower()
        total[drain]  += count * (sizes["ad"] * per_area + sizes["pd"] * per_perimeter)
        total[source] += count * (sizes["as"] * per_area + sizes["ps"] * per_perimeter)
    return total


def read_leaves(paths):
    leaves = {}
    for path in paths:
        for key, subcircuit in read_netlist(path).items():
            if key in leaves:
                raise Unjudged(f"{path}: leaf {subcircuit['name']} is given twice")
            subcircuit["capacitance"] = net_capacitance(subcircuit, path)
            leaves[key] = subcircuit
    return leaves


# ----------------------------------------------------------------------------
# leaf sum per core net
# ----------------------------------------------------------------------------
def leaf_sums(schematic, leaves):
    sums = defaultdict(float)
    for name, nodes, cell, _, where in schematic["elements"]:
        if cell.lower() in JUNCTION:
            raise Unjudged(f"{where}: device {name} sits in the core schematic, which is not compared")
        leaf = leaves.get(cell.lower())
        if leaf is None:
            raise Unjudged(f"{where}: no extracted netlist for {cell} (instance {name})")
        if len(nodes) != len(leaf["ports"]):
            raise Unjudged(f"{where}: {name} has {len(nodes)} nodes and {cell} has {len(leaf['ports'])} ports")

        ports = [port.lower() for port in leaf["ports"]]
        for port, net in zip(ports, nodes):
            if net.lower() not in SUPPLIES:
                sums[net.lower()] += leaf["capacitance"].get(port, 0.0)
        for net, farads in leaf["capacitance"].items():
            if net not in ports:
                sums[f"{name.lower()}_{net}"] += farads
    return sums


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------
def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def only_one(subcircuits, path):
    if len(subcircuits) != 1:
        raise Unjudged(f"{path}: expected one .subckt, found {len(subcircuits)}")
    return next(iter(subcircuits.values()))


def split_netlist(path, top):
    """One file holding the flat core and its leaves, as signoff hands it to a bench."""
    subcircuits = read_netlist(path)
    core = subcircuits.pop(top.lower(), None)
    if core is None:
        raise Unjudged(f"{path}: no .subckt {top}")
    for subcircuit in subcircuits.values():
        subcircuit["capacitance"] = net_capacitance(subcircuit, path)
    return core, subcircuits


def compare(core_path, schematic_path, leaf_paths, top=None):
    if top:
        core, leaves = split_netlist(core_path, top)
    else:
        core = only_one(read_netlist(core_path), core_path)
        leaves = None
    flat = net_capacitance(core, core_path)

    schematics = read_netlist(schematic_path)
    schematic = schematics.get(core["name"].lower())
    if schematic is None:
        raise Unjudged(f"{schematic_path}: no .subckt {core['name']}")
    if schematic["capacitors"]:
        raise Unjudged(f"{schematic['where']}: capacitor in the core schematic, which is not compared")
    sums = leaf_sums(schematic, leaves if leaves is not None else read_leaves(leaf_paths))

    # flat nets and their printed names
    nets = core["ports"] + [net for first, second, _ in core["capacitors"] for net in (first, second)]
    for _, nodes, *_ in core["elements"]:
        nets += nodes
    names = {}
    for net in nets:
        names.setdefault(net.lower(), net)
    flat_nets = set(names) - SUPPLIES

    # both sides must hold the same nets
    unheld = sorted(names[net] for net in flat_nets - set(sums))
    if unheld:
        raise Unjudged(f"flat net held by no leaf: {' '.join(unheld[:10])}")
    unmatched = sorted(set(sums) - flat_nets)
    if unmatched:
        raise Unjudged(f"leaf net with no flat counterpart: {' '.join(unmatched[:10])}")
    if not flat_nets:
        raise Unjudged(f"{core_path}: no signal net")
    empty = sorted(names[net] for net in flat_nets if sums[net] <= 0.0)
    if empty:
        raise Unjudged(f"net with no capacitance in its leaves: {' '.join(empty[:10])}")

    rows = [(names[net], flat.get(net, 0.0), sums[net], 100.0 * (flat.get(net, 0.0) - sums[net]) / sums[net])
            for net in flat_nets]
    return sorted(rows, key=lambda row: (-row[3], natural(row[0])))


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="coupling.py",
                                     description="Flat core capacitance per net against the sum of its leaves.")
    parser.add_argument("--core", required=True, help="flat extracted core netlist")
    parser.add_argument("--schematic", required=True, help="core schematic that places the leaves")
    parser.add_argument("--leaf", action="append", default=[], help="extracted leaf netlist (repeat)")
    parser.add_argument("--top", help="the core's name when --core also holds the leaves")
    parser.add_argument("--threshold", type=float, help="print every net whose difference exceeds this, in percent")
    arguments = parser.parse_args(argv)

    try:
        if arguments.top and arguments.leaf:
            raise Unjudged("--top takes the leaves from the core's file, so --leaf is not read with it")
        rows = compare(arguments.core, arguments.schematic, arguments.leaf, arguments.top)
    except Unjudged as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return EXIT_UNJUDGED

    if arguments.threshold is not None:
        print("Nets whose difference exceeds the threshold, in fF:")
        print(f"{'net':<20} {'flat':>10} {'leaves':>10} {'diff_pct':>10}")
        for name, flat, leaves, difference in rows:
            if abs(difference) > arguments.threshold:
                print(f"{name:<20} {flat * 1e15:>10.4f} {leaves * 1e15:>10.4f} {difference:>+10.3f}")

    over, under = rows[0], rows[-1]
    print(f"coupling_over_net = {over[0] if over[3] > 0 else 'none'}")
    print(f"coupling_over_pct = {max(over[3], 0.0):.3f}")
    print(f"coupling_under_net = {under[0] if under[3] < 0 else 'none'}")
    print(f"coupling_under_pct = {max(-under[3], 0.0):.3f}")
    print(f"coupling_net_count = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
