"""String of rppd segments joined on Metal1, with dummies and a substrate ring."""

import re

import gdstk

from caplib import kit as kit_cores
from caplib import tech
from caplib.primitives.guard_ring import guard_ring
from caplib.view import Pin, View, label_pin

CONNECTIONS = ("series", "parallel")

# KIT MODEL (resistors_mod.lib, subckt rppd, and cornerRES.lib at res_typ)
SHEET_OHM = 260.0           # rsh_rppd, Ohm/sq
WIDTH_OFFSET_UM = 0.012     # weff = w + 0.006u in the subckt, and xw = 0.006 um again in res_rppd
HEAD_OHM_M = 35e-6          # rzspec, each head is rzspec / w

# PCELL LIMITS (sg13g2_tech_mod.json)
MAX_WIDTH = 1000.0          # rppd_maxW, um
MAX_LENGTH = 1000.0         # rppd_maxL, um

RING_CLEARANCE = 0.6        # um from the row's implant and EXTBlock to the ring's inner Activ edge
DEFAULT_SPACE = 0.6         # um between the SalBlock of neighbouring segments

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


# RESISTANCE
def segment_resistance(width, length, sheet=SHEET_OHM):
    """One b = 0 segment as the kit's model sees it at its nominal temperature, in Ohm."""
    body = sheet * length / (width + WIDTH_OFFSET_UM)
    heads = 2 * HEAD_OHM_M / (width * 1e-6)
    return body + heads


def string_resistance(width, length, segments, connection, sheet=SHEET_OHM):
    single = segment_resistance(width, length, sheet)
    return single * segments if connection == "series" else single / segments


# PARAMETERS
def _length(what, value, rule, largest):
    value = tech.number("res_string", what, value)
    if value < tech.RULES[rule] - 1e-9:
        raise ValueError(f"res_string {what} {value:g} um is under {rule} ({tech.RULES[rule]} um)")
    if value > largest + 1e-9:
        raise ValueError(f"res_string {what} {value:g} um is over the rppd PCell's limit of {largest:g} um")
    if not tech.on_grid(value):
        raise ValueError(f"res_string {what} {value} um is off the {tech.GRID} um grid")
    return value


def _count(what, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"res_string {what} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"res_string {what} must be {least} or more, not {value}")
    return value


def _check_name(what, value):
    if not isinstance(value, str) or not NAME_PATTERN.match(value):
        raise ValueError(f"res_string {what} must be a plain identifier, not {value!r}")


def _check(name, width, length, segments, connection, dummies, space, net):
    _check_name("name", name)
    _check_name("net", net)
    if net in ("a", "b"):
        raise ValueError(f"res_string net {net!r} is one of the string's ends")
    width = _length("width", width, "Rppd.a", MAX_WIDTH)
    length = _length("length", length, "Rppd.e", MAX_LENGTH)
    segments = _count("segments", segments, 1)
    dummies = _count("dummies", dummies, 0)
    if connection not in CONNECTIONS:
        raise ValueError(f"res_string connection must be one of {', '.join(CONNECTIONS)}, not {connection!r}")
    space = tech.number("res_string", "space", space)
    if space < tech.RULES["Sal.b"] - 1e-9:
        raise ValueError(f"res_string space {space:g} um between segments is under Sal.b ({tech.RULES['Sal.b']} um)")
    if not tech.on_grid(space):
        raise ValueError(f"res_string space {space} um is off the {tech.GRID} um grid")
    return width, length, segments, dummies, space


# SEGMENT
def _segment(width, length):
    return kit_cores.cell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)


def _heads(segment):
    """Bottom and top Metal1 head pads of a segment, each (x0, y0, x1, y1) in grid units."""
    pads = []
    for polygon in segment.polygons:
        if (polygon.layer, polygon.datatype) == tech.METAL1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            pads.append(tuple(tech.grid_units(v) for v in (x0, y0, x1, y1)))
    if len(pads) != 2:
        raise kit_cores.KitError(f"{segment.name} has {len(pads)} Metal1 shapes, expected its two heads")
    return sorted(pads, key=lambda pad: pad[1])


def _rectangle(cell, box, layer):
    x0, y0, x1, y1 = (tech.grid_um(v) for v in box)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _via(cell, box):
    """One Via1 at the centre of a box, in grid units."""
    size = tech.grid_units(tech.RULES["V1.a"])
    x = (box[0] + box[2] - size) // 2
    y = (box[1] + box[3] - size) // 2
    _rectangle(cell, (x, y, x + size, y + size), tech.VIA1)


def _pin(cell, name, pad):
    # Keep the pin an even number of grid steps wide and high, so its label lands on the grid.
    x0, y0, x1, y1 = pad
    x1 -= (x1 - x0) % 2
    y1 -= (y1 - y0) % 2
    pin = Pin(name, tech.METAL1, tuple(tech.grid_um(v) for v in (x0, y0, x1, y1)))
    label_pin(cell, pin, tech.METAL1_TEXT, tech.METAL1_PIN)
    return pin


# NETLIST
def _netlist(name, width, length, segments, connection, dummies, net, resistance):
    device = f"rppd w={width:g}u l={length:g}u m=1 b=0"
    lines = [f"* rppd string {name}, {segments} segments in {connection}, {resistance:.1f} Ohm",
             f".subckt {name} a b {net}"]
    for index in range(segments):
        if connection == "series":
            low = "a" if index == 0 else f"n{index}"
            high = "b" if index == segments - 1 else f"n{index + 1}"
        else:
            low, high = "a", "b"
        lines.append(f"XR{index + 1} {low} {high} {net} {device}")
    for index in range(2 * dummies):
        lines.append(f"XD{index + 1} {net} {net} {net} {device}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# STRING
def res_string(name, width, length, segments, connection="series", dummies=1, space=DEFAULT_SPACE,
               net="vss", kit=tech.KIT):
    """rppd segments in one row, joined on Metal1 in series or in parallel, inside a ptap ring on net."""
    tech.require_kit(kit)
    width, length, segments, dummies, space = _check(name, width, length, segments, connection,
                                                     dummies, space, net)
    segment = _segment(width, length)
    (sx0, sy0), (sx1, sy1) = segment.bounding_box()
    footprint = tuple(tech.grid_units(v) for v in (sx0, sy0, sx1, sy1))
    bottom, top = _heads(segment)
    pitch = footprint[2] - footprint[0] + tech.grid_units(space)

    cell = gdstk.Cell(name)
    row = 2 * dummies + segments
    for index in range(row):
        cell.add(gdstk.Reference(segment, (tech.grid_um(index * pitch), 0)))

    def pad(index, head):
        x0, y0, x1, y1 = head
        return (x0 + index * pitch, y0, x1 + index * pitch, y1)

    def strap(first, last, head):
        left, right = pad(first, head), pad(last, head)
        _rectangle(cell, (left[0], left[1], right[2], left[3]), tech.METAL1)

    # ROW AND RING
    active = list(range(dummies, dummies + segments))
    inner = (footprint[0] - tech.grid_units(RING_CLEARANCE),
             footprint[1] - tech.grid_units(RING_CLEARANCE),
             footprint[2] + (row - 1) * pitch + tech.grid_units(RING_CLEARANCE),
             footprint[3] + tech.grid_units(RING_CLEARANCE))
    ring = guard_ring(f"{name}_ring", tuple(tech.grid_um(v) for v in inner), kind="ptap", net=net, kit=kit)
    cell.add(gdstk.Reference(ring.cell))
    outer = tuple(tech.grid_units(v) for v in ring.rings[0].outer)

    # STRING ON METAL1
    if connection == "series":
        for step, index in enumerate(active[:-1]):
            strap(index, index + 1, top if step % 2 == 0 else bottom)
        end = bottom if segments % 2 == 0 else top
        pins = [_pin(cell, "a", pad(active[0], bottom)), _pin(cell, "b", pad(active[-1], end))]
    else:
        strap(active[0], active[-1], bottom)
        strap(active[0], active[-1], top)
        pins = [_pin(cell, "a", pad(active[0], bottom)), _pin(cell, "b", pad(active[-1], top))]

    # DUMMIES TIED TO THE RING
    # The ties run on Metal2, so the ring's Metal1 stays a closed loop around the row.
    if dummies:
        least = tech.grid_units(tech.RULES["V1.a"] + 2 * tech.RULES["V1.c1"])
        if min(bottom[3] - bottom[1], outer[2] - inner[2]) < least:
            raise ValueError(f"res_string head pad or ring too narrow for a Via1 within V1.c1 "
                             f"({tech.RULES['V1.c1']} um)")
        for head in (bottom, top):
            for index in list(range(dummies)) + list(range(row - dummies, row)):
                _via(cell, pad(index, head))
            left, right = pad(0, head), pad(row - 1, head)
            _via(cell, (outer[0], left[1], inner[0], left[3]))
            _via(cell, (inner[2], right[1], outer[2], right[3]))
            _rectangle(cell, (outer[0], left[1], pad(dummies - 1, head)[2], left[3]), tech.METAL2)
            _rectangle(cell, (pad(row - dummies, head)[0], right[1], outer[2], right[3]), tech.METAL2)
    pins.append(_pin(cell, net, tuple(tech.grid_units(v) for v in ring.pins[0].box)))

    resistance = string_resistance(width, length, segments, connection)
    netlist = _netlist(name, width, length, segments, connection, dummies, net, resistance)
    params = {"width": width, "length": length, "segments": segments, "connection": connection,
              "dummies": dummies, "space": space, "net": net,
              "sheet_ohm": SHEET_OHM, "width_offset_um": WIDTH_OFFSET_UM, "head_ohm": HEAD_OHM_M / (width * 1e-6),
              "segment_ohm": segment_resistance(width, length), "resistance_ohm": resistance,
              "ring": ring.rings[0].record()}
    return View(name, cell, netlist, ["a", "b", net], pins=pins, rings=ring.rings, params=params, kit=kit)
