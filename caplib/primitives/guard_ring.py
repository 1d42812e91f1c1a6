"""Closed rectangular substrate or NWell tie ring around a box."""

import re

import gdstk

from caplib import tech
from caplib.view import Pin, Ring, View, label_pin

KINDS = ("ptap", "ntap")

M1_E_WIDTH = 0.30
M1_F_WIDTH = 10.0

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def _rule(name):
    return tech.RULES[name]


def _number(what, value):
    value = tech.number("guard ring", what, value)
    if not tech.on_grid(value):
        raise ValueError(f"guard ring {what} {value} um is off the {tech.GRID} um grid")
    return tech.grid_units(value)


def min_width(kind):
    """Narrowest ring that holds one contact row, in um."""
    _check_kind(kind)
    return round(_rule("Cnt.a") + 2 * _rule("Cnt.c"), 6)


def max_width(kind):
    """Widest ring whose Activ stays within LU.d (ntap) or LU.d1 (ptap) of the contact row, in um."""
    _check_kind(kind)
    return round(_rule("Cnt.a") + 2 * _rule(_latchup_rule(kind)), 6)


def _latchup_rule(kind):
    return "LU.d" if kind == "ntap" else "LU.d1"


def _check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}, expected one of {', '.join(KINDS)}")


def _check_name(what, value):
    if not isinstance(value, str) or not NAME_PATTERN.match(value):
        raise ValueError(f"guard ring {what} must be a plain identifier, not {value!r}")


def _check_width(kind, width):
    smallest = tech.grid_units(min_width(kind))
    if width < smallest:
        raise ValueError(f"guard ring width {tech.grid_um(width)} um is under {tech.grid_um(smallest)} um, "
                         f"one Cont (Cnt.a) with its Activ enclosure (Cnt.c) on both sides")
    rule = _latchup_rule(kind)
    offset = (width - tech.grid_units(_rule("Cnt.a"))) // 2
    beyond = width - tech.grid_units(_rule("Cnt.a")) - offset
    if beyond > tech.grid_units(_rule(rule)):
        raise ValueError(f"guard ring width {tech.grid_um(width)} um puts Activ {tech.grid_um(beyond)} um beyond its "
                         f"contact row, over {rule} ({_rule(rule)} um)")


def _check_hole(kind, width, box):
    """Refuse a box too small for the hole of any ring layer."""
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"guard ring box {tuple(tech.grid_um(v) for v in box)} is empty or inverted "
                         f"(x1 must exceed x0 and y1 exceed y0)")

    metal_space = "M1.b"
    if width > tech.grid_units(M1_F_WIDTH):
        metal_space = "M1.f"
    elif width > tech.grid_units(M1_E_WIDTH):
        metal_space = "M1.e"
    holes = [("Activ", 0, "Act.b", "Act.e"), ("Metal1", 0, metal_space, None)]
    if kind == "ptap":
        holes.append(("pSD", tech.grid_units(_rule("pSD.c1")), "pSD.b", "pSD.l"))
    else:
        holes.append(("NWell", tech.grid_units(_rule("NW.e")), "NW.b", None))

    for layer, inset, space_rule, area_rule in holes:
        side = min(x1 - x0, y1 - y0) - 2 * inset
        if side < tech.grid_units(_rule(space_rule)):
            raise ValueError(f"guard ring box leaves a {layer} hole {tech.grid_um(side)} um across, "
                             f"under {space_rule} ({_rule(space_rule)} um)")
        if area_rule:
            area = tech.grid_um(x1 - x0 - 2 * inset) * tech.grid_um(y1 - y0 - 2 * inset)
            if area < _rule(area_rule) - 1e-9:
                raise ValueError(f"guard ring box leaves a {layer} hole of {area:.4f} um2, "
                                 f"under {area_rule} ({_rule(area_rule)} um2)")


def _frame(cell, outer, inner, layer):
    """Four rectangles between two nested boxes, in grid units."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    for x0, y0, x1, y1 in ((ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1),
                           (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)):
        cell.add(gdstk.rectangle((tech.grid_um(x0), tech.grid_um(y0)), (tech.grid_um(x1), tech.grid_um(y1)),
                                 layer=layer[0], datatype=layer[1]))


def _row_starts(low, high, size, space):
    """Lower edges of contacts spread between two corner contacts (free span low..high)."""
    count = (high - low - space) // (size + space)
    if count <= 0:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    return [start + k * (size + space) for k in range(count)]


def _contacts(cell, outer, width):
    size = tech.grid_units(_rule("Cnt.a"))
    space = tech.grid_units(_rule("Cnt.b"))
    offset = (width - size) // 2
    ox0, oy0, ox1, oy1 = outer
    left, bottom = ox0 + offset, oy0 + offset
    right, top = ox1 - offset - size, oy1 - offset - size

    corners = [(left, bottom), (right, bottom), (left, top), (right, top)]
    along_x = _row_starts(left + size, right, size, space)
    along_y = _row_starts(bottom + size, top, size, space)
    places = (corners + [(x, bottom) for x in along_x] + [(x, top) for x in along_x]
              + [(left, y) for y in along_y] + [(right, y) for y in along_y])
    for x, y in places:
        cell.add(gdstk.rectangle((tech.grid_um(x), tech.grid_um(y)), (tech.grid_um(x + size), tech.grid_um(y + size)),
                                 layer=tech.CONT[0], datatype=tech.CONT[1]))
    return len(places)


def guard_ring(name, box, kind="ptap", width=None, net="vss", kit=tech.KIT):
    """A closed tie ring whose inner Activ edge is the box (x0, y0, x1, y1), in um."""
    tech.require_kit(kit)
    _check_name("name", name)
    _check_name("net", net)
    _check_kind(kind)
    if width is None:
        width = min_width(kind)
    w = _number("width", width)
    _check_width(kind, w)
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError(f"guard ring box must be (x0, y0, x1, y1) in um, not {box!r}")
    inner = tuple(_number("box coordinate", value) for value in box)
    _check_hole(kind, w, inner)

    x0, y0, x1, y1 = inner
    outer = (x0 - w, y0 - w, x1 + w, y1 + w)
    cell = gdstk.Cell(name)

    # DIFFUSION, IMPLANT AND WELL
    _frame(cell, outer, inner, tech.ACTIV)
    if kind == "ptap":
        grow = tech.grid_units(_rule("pSD.c1"))
        layer = tech.PSD
    else:
        grow = tech.grid_units(_rule("NW.e"))
        layer = tech.NWELL
    _frame(cell, (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow),
           (x0 + grow, y0 + grow, x1 - grow, y1 - grow), layer)

    # CONTACT ROW AND METAL1
    contacts = _contacts(cell, outer, w)
    _frame(cell, outer, inner, tech.METAL1)

    # Keep the pin square an even number of grid steps wide, so its label centre lands on the grid.
    side = 2 * (w // 2)
    pin = Pin(net, tech.METAL1, (tech.grid_um(outer[0]), tech.grid_um(outer[1]), tech.grid_um(outer[0] + side), tech.grid_um(outer[1] + side)))
    label_pin(cell, pin, tech.METAL1_TEXT, tech.METAL1_PIN)

    ring = Ring(name, net, kind, tuple(tech.grid_um(v) for v in inner), tuple(tech.grid_um(v) for v in outer))
    netlist = (f"* {kind} guard ring {name}, drawn as a wire\n"
               f".subckt {name} {net}\n"
               f".ends {name}\n")
    params = {"kind": kind, "width": tech.grid_um(w), "box": [tech.grid_um(v) for v in inner], "net": net,
              "contacts": contacts}
    return View(name, cell, netlist, [net], pins=[pin], rings=[ring], params=params, kit=kit)
