"""Build every view of the cells a design file lists: python -m caplib.build DESIGN BUILD."""

import argparse
import sys
import tomllib

import gdstk

from caplib import tech
from caplib.primitives.guard_ring import guard_ring
from caplib.primitives.spiral import instance, spiral
from caplib.view import View

RING_CLEARANCE = 5.0    # um from the spiral's marker to its substrate ring


def spiral_cell(name, turns, width, space, inner_diameter, ring_width=None, kit=tech.KIT):
    """The spiral inside a ptap ring that gives its substrate terminal the net vss."""
    coil = spiral(f"{name}_coil", turns, width, space, inner_diameter, kit=kit)
    x0, y0, x1, y1 = (v for corner in coil.cell.bounding_box() for v in corner)
    box = tuple(tech.to_grid(v) for v in (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE,
                                          x1 + RING_CLEARANCE, y1 + RING_CLEARANCE))
    ring_args = {} if ring_width is None else {"width": ring_width}
    ring = guard_ring(f"{name}_ring", box, kind="ptap", net="vss", kit=kit, **ring_args)

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(coil.cell), gdstk.Reference(ring.cell))
    cell.flatten()
    netlist = f".subckt {name} LA LB LC vss\n{instance(coil.geometry, 'vss')}\n.ends {name}\n"
    params = dict(coil.params, ring=ring.rings[0].record())
    view = View(name, cell, netlist, ["LA", "LB", "LC", "vss"], pins=coil.pins + ring.pins,
                rings=ring.rings, params=params, kit=kit)
    view.geometry = coil.geometry
    return view


def ring_cell(name, box, ring_kind, net, width=None, kit=tech.KIT):
    args = {} if width is None else {"width": width}
    return guard_ring(name, tuple(box), kind=ring_kind, net=net, kit=kit, **args)


KINDS = {"spiral": spiral_cell, "guard_ring": ring_cell}


def views(design):
    with open(design, "rb") as handle:
        data = tomllib.load(handle)
    kit = tech.require_kit(data.get("kit", ""))
    built = []
    for entry in data.get("cell", []):
        entry = dict(entry)
        kind = entry.pop("kind", None)
        if kind not in KINDS:
            raise ValueError(f"{design}: cell {entry.get('name')!r} has unknown kind {kind!r}")
        built.append(KINDS[kind](kit=kit, **entry))
    if not built:
        raise ValueError(f"{design}: no cells")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("build", nargs="?", default="build")
    args = parser.parse_args(argv)
    for view in views(args.design):
        view.write(args.build)
        print(f"built {view.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
