"""Build every view of the cells a design file lists: python -m caplib.build DESIGN BUILD."""

import argparse
import inspect
import re
import sys
import tomllib
from pathlib import Path

import gdstk

from caplib import kit as kit_cores
from caplib import tech
from caplib.blocks import colpitts as colpitts_block
from caplib.blocks import block_layout
from caplib.blocks.core_layout import colpitts_core
from caplib.primitives.cap_array import cap_array
from caplib.primitives.guard_ring import guard_ring
from caplib.primitives.hbt_pair import hbt_pair
from caplib.primitives.mirror import mirror
from caplib.primitives.res_string import res_string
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
    box = tuple(box) if isinstance(box, list) else box
    return guard_ring(name, box, kind=ring_kind, net=net, kit=kit, **args)


KINDS = {
    "spiral": spiral_cell,
    "guard_ring": ring_cell,
    "hbt_pair": hbt_pair,
    "cap_array": cap_array,
    "mirror": mirror,
    "res_string": res_string,
}

# Cells placed from other cells of the same design, built after them. The generator takes the
# parts as a dict of views, by the roles that the design's [core] table names.
BLOCKS = {
    "colpitts_core": colpitts_core,
    "colpitts_block": block_layout.colpitts_block,
}
# Blocks whose parts are every cell built before them, by name, and which read the design file themselves
WHOLE = ("colpitts_block",)

# Keys every kind accepts and the build does not pass on. The guard rings a cell
# requires are listed under ring and read by caplib.layoutcheck.
SHARED_KEYS = ("ring",)

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class DesignError(ValueError):
    """A design file the build refuses, with one line for each refusal."""

    def __init__(self, refusals):
        self.refusals = [" ".join(str(refusal).split()) for refusal in refusals]
        super().__init__("\n".join(self.refusals))


# DESIGN KEYS
def kind_keys(kind):
    """Required and optional keys of a kind, taken from its function's signature."""
    required, optional = [], []
    generator = KINDS[kind] if kind in KINDS else BLOCKS[kind]
    for parameter in inspect.signature(generator).parameters.values():
        if parameter.name in ("kit", "parts", "design"):
            continue
        if parameter.default is inspect.Parameter.empty:
            required.append(parameter.name)
        else:
            optional.append(parameter.name)
    return required, optional + list(SHARED_KEYS)


def describe_kind(kind):
    required, optional = kind_keys(kind)
    return f"a {kind} cell takes {', '.join(required)} and optionally {', '.join(optional)}"


def _keys(keys):
    return f"key{'s' if len(keys) > 1 else ''} {', '.join(keys)}"


def check_cell(entry, label):
    """The refusal of one [[cell]] table before it is drawn, or None."""
    kind = entry.get("kind")
    known = ", ".join([*KINDS, *BLOCKS])
    if kind is None:
        return f"{label} has no kind, expected one of {known}"
    if not isinstance(kind, str) or (kind not in KINDS and kind not in BLOCKS):
        return f"{label} has unknown kind {kind!r}, expected one of {known}"

    required, optional = kind_keys(kind)
    keys = set(entry) - {"kind"}
    unknown = sorted(keys - set(required) - set(optional))
    missing = [key for key in required if key not in keys]
    problems = []
    if unknown:
        problems.append(f"has unknown {_keys(unknown)}")
    if missing:
        problems.append(f"lacks {_keys(missing)}")
    if problems:
        return f"{label} {' and '.join(problems)} ({describe_kind(kind)})"

    name = entry["name"]
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        return f"{label} name must be a plain identifier, not {name!r}"
    return None


# DESIGN FILE
def read_design(design):
    """The kit and the [[cell]] tables of a design file."""
    try:
        with open(design, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DesignError([f"{design}: cannot be read ({error.strerror or error})"]) from error
    except tomllib.TOMLDecodeError as error:
        raise DesignError([f"{design}: not valid TOML ({error})"]) from error

    if "kit" not in data:
        raise DesignError([f"{design}: no kit given, caplib draws for {tech.KIT}"])
    try:
        kit = tech.require_kit(data["kit"])
    except ValueError as error:
        raise DesignError([f"{design}: {error}"]) from error

    cells = data.get("cell", [])
    if not isinstance(cells, list) or not all(isinstance(entry, dict) for entry in cells):
        raise DesignError([f"{design}: cell must be an array of tables ([[cell]])"])
    if not cells:
        raise DesignError([f"{design}: no cells"])
    return kit, cells


def views(design):
    """Every view of a design file, or a DesignError that lists each refused cell."""
    kit, cells = read_design(design)
    built, refusals, names, blocks = [], [], set(), []
    for number, entry in enumerate(cells, start=1):
        name = entry.get("name")
        label = f"cell {name!r}" if isinstance(name, str) else f"cell number {number}"
        refusal = check_cell(entry, label)
        if refusal is None and name in names:
            refusal = f"{label} repeats the name of an earlier cell"
        if refusal is None:
            names.add(name)
            args = {key: value for key, value in entry.items()
                    if key != "kind" and key not in SHARED_KEYS}
            if entry["kind"] in BLOCKS:
                blocks.append((label, entry["kind"], args))
                continue
            try:
                built.append(KINDS[entry["kind"]](kit=kit, **args))
            except (ValueError, kit_cores.KitError) as error:
                refusal = f"{label}: {error}"
        if refusal is not None:
            refusals.append(f"{design}: {refusal}")

    # BLOCKS, from the views just built
    if not refusals:
        by_name = {view.name: view for view in built}
        for label, kind, args in blocks:
            try:
                if kind in WHOLE:
                    view = BLOCKS[kind](parts=dict(by_name), design=design, kit=kit, **args)
                    built.append(view)
                    by_name[view.name] = view
                    continue
                roles = colpitts_block.roles(design)
                unbuilt = sorted(cell for cell in roles.values() if cell not in by_name)
                if unbuilt:
                    raise ValueError(f"its parts {', '.join(unbuilt)} are no primitive cells of the design")
                parts = {role: by_name[cell] for role, cell in roles.items()}
                view = BLOCKS[kind](parts=parts, kit=kit, **args)
                built.append(view)
                by_name[view.name] = view
            except (ValueError, kit_cores.KitError) as error:
                refusals.append(f"{design}: {label}: {error}")

    if refusals:
        raise DesignError(refusals)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("build", nargs="?", default="build")
    args = parser.parse_args(argv)

    kit_cores.CACHE = Path(args.build) / "kit"

    # Nothing is written unless every cell of the design builds.
    try:
        built = views(args.design)
    except DesignError as error:
        for refusal in error.refusals:
            print(refusal, file=sys.stderr)
        return 1

    for view in built:
        try:
            view.write(args.build)
        except OSError as error:
            print(f"{args.build}: cannot write {view.name} ({error.strerror or error})", file=sys.stderr)
            return 1
        print(f"built {view.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
