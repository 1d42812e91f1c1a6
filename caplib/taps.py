"""Wiring the block's taps add to the tank nodes: python -m caplib.taps BLOCK_PEX CORE_PEX [--pins PINS]."""

import argparse
import json
import re
import sys
from pathlib import Path

NODES = ("outp", "outn")
BUDGET_FF = 20.0            # each tank node, the tank's wiring budget
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "a": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)$", re.IGNORECASE)

# Metal5 over the substrate from the kit's parasitic table for klayout-pex (aF/um2 and aF/um)
METAL5_AREA_AF = 7.136
METAL5_EDGE_AF = 27.527


class TapError(RuntimeError):
    """An extraction that cannot be read, or taps over the budget."""


def read_capacitors(path):
    """Every wiring capacitor of a netlist as (node, node, fF); the spiral's model capacitors are left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TapError(f"{path}: cannot be read ({error.strerror or error})") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if words[0].startswith("Cind"):
            continue
        if len(words) < 4:
            raise TapError(f"{path}:{number}: a capacitor without two nodes and a value: {line.strip()}")
        match = VALUE.match(words[3])
        if not match:
            raise TapError(f"{path}:{number}: cannot read the value {words[3]!r}")
        found.append((words[1], words[2], float(match.group(1)) * SCALE[match.group(2).lower()]))
    if not found:
        raise TapError(f"{path}: holds no capacitor")
    return found


def node_totals(capacitors, nodes=NODES, to=None):
    """The wiring capacitance on each node to every other net, or to one net, fF."""
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for first, second, value in capacitors:
        for node in nodes:
            if node in (first, second) and first != second:
                seen.add(node)
                if to is None or to in (first, second):
                    totals[node] += value
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise TapError(f"no capacitor on {', '.join(missing)}")
    return totals


def taps(block, core, budget=BUDGET_FF, coupling=(0.0, 0.0)):
    """Each node's wiring in the block less the core's own, and the worst node; over the budget fails.

    coupling is the capacitance from outp to outn in the block and in the core. The tank swings the two
    nodes apart, so that capacitance loads each node twice and is counted once more here.
    """
    added = {node: block[node] - core[node] + coupling[0] - coupling[1] for node in NODES}
    worst = max(added, key=lambda node: added[node])
    return added, worst, added[worst] <= budget


def cross(capacitors):
    """The capacitance from outp to outn, fF."""
    return sum(value for first, second, value in capacitors if {first, second} == set(NODES))


def hand_estimate(length_um, width_um):
    """A Metal5 line's capacitance to the substrate, fF, from the table's area and edge figures."""
    return length_um * (width_um * METAL5_AREA_AF + 2 * METAL5_EDGE_AF) / 1000.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    parser.add_argument("core")
    parser.add_argument("--pins", help="the block's pin list, for the drawn tap lengths")
    args = parser.parse_args(argv)
    try:
        block_caps, core_caps = read_capacitors(args.block), read_capacitors(args.core)
        # The budget is the plan's: wiring on each node. The figure with outp to outn counted twice is printed
        # beside it, because the tank's differential swing loads each node with that capacitance twice.
        coupling = (cross(block_caps), cross(core_caps))
        added, worst, held = taps(node_totals(block_caps), node_totals(core_caps))
        doubled, _, _ = taps(node_totals(block_caps), node_totals(core_caps), coupling=coupling)
        ground = {node: node_totals(block_caps, to="vss")[node] - node_totals(core_caps, to="vss")[node]
                  for node in NODES}
        drawn = {}
        if args.pins:
            try:
                record = json.loads(Path(args.pins).read_text())["params"]["taps"]
                drawn = {node: hand_estimate(record["length_um"][node], record["width_um"]) for node in NODES}
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise TapError(f"{args.pins}: no drawn taps ({error})") from None
    except TapError as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1

    print(f"outp_outn_ff = {coupling[0] - coupling[1]:.4g}")
    for node in NODES:
        print(f"{node}_taps_ff = {added[node]:.4g}  (with outp to outn counted twice: {doubled[node]:.4g} fF)")
        line = f"{node}_taps_vss_ff = {ground[node]:.4g}"
        if drawn:
            line += f"  (its drawn Metal5 over the substrate, from the capacitance table: {drawn[node]:.4g} fF)"
        print(line)
    print(f"worst = {worst}, {added[worst]:.4g} fF against {BUDGET_FF:g} fF")
    if not held:
        print(f"taps: {worst} gains {added[worst]:.4g} fF, over the tank's {BUDGET_FF:g} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
