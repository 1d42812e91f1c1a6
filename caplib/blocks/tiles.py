"""Device tiles of the block's rows: one kit device or string each, every terminal on a Metal2 riser to the tile's top."""

import math
from dataclasses import dataclass, field

import gdstk

from caplib import tech
from caplib import kit as kit_cores
from caplib.primitives.mirror import _unit_geometry

RISER = 0.36            # Metal2 riser width, wide enough for Via2 with its endcaps and under Mn.e's 0.39
RISER_PITCH = 0.8
EDGE = 0.3              # tile edge to its outermost shape

# MOS FRAME, um from the tile's bottom
TIE_ACTIV = (0.35, 1.25)
TIE_METAL = (0.2, 1.4)
SOURCE_BAR = (1.8, 2.2)
DEVICE_Y = 2.7
GATE_BAR = (0.18, 0.52)     # poly, above the device's Activ
GATE_LINE = (0.22, 0.48)    # Metal1 over it
GATE_WIDE = 0.42            # least poly bar and Metal1 gate line across, for one contact and one Via1
TOP_MARGIN = 0.6
SIDE_TIE_ABOVE = 12.0   # Activ taller than this gets a tie along its side too

VIA1 = tech.RULES["V1.a"]
CONTACT = tech.RULES["Cnt.a"]
CONTACT_PITCH = tech.RULES["Cnt.a"] + 0.2


class TileError(ValueError):
    """A device the tiles cannot draw."""


@dataclass
class Riser:
    net: str
    x0: float
    x1: float


@dataclass
class Tile:
    name: str
    cell: gdstk.Cell
    width: float
    height: float
    risers: list = field(default_factory=list)
    devices: list = field(default_factory=list)     # schematic instances drawn here


# DRAWING
def g(value):
    return tech.to_grid(value)


def rect(cell, layer, box, error=TileError):
    """A rectangle on the grid; an empty one raises error."""
    x0, y0, x1, y1 = (g(v) for v in box)
    if x1 <= x0 or y1 <= y0:
        raise error(f"empty box {box} on {layer}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def spread(low, high, size, pitch):
    """Lower edges of squares of a size at a pitch, centred in low..high."""
    count = int((high - low - size) / pitch + 1e-9) + 1
    if high - low < size - 1e-9:
        return []
    start = low + (high - low - size - (count - 1) * pitch) / 2
    return [g(start + k * pitch) for k in range(count)]


def vias(cell, layer, box, inset_x=tech.RULES["Vn.c1"], inset_y=tech.RULES["Vn.c1"], size=VIA1,
         pitch=VIA1 + tech.RULES["V1.b1"]):
    x0, y0, x1, y1 = box
    xs = spread(x0 + inset_x, x1 - inset_x, size, pitch)
    ys = spread(y0 + inset_y, y1 - inset_y, size, pitch)
    if not xs or not ys:
        raise TileError(f"no room for {layer} in {box}")
    for x in xs:
        for y in ys:
            rect(cell, layer, (x, y, x + size, y + size))


def contacts(cell, box):
    """One row of contacts along a tie strip's Activ, kept Cnt.c inside it."""
    x0, y0, x1, y1 = box
    inset = tech.RULES["Cnt.c"]
    cy = (y0 + y1) / 2 - CONTACT / 2
    for x in spread(x0 + inset, x1 - inset, CONTACT, CONTACT_PITCH):
        rect(cell, tech.CONT, (x, cy, x + CONTACT, cy + CONTACT))


def tie_strip(cell, width, kind, activ=TIE_ACTIV, metal=TIE_METAL):
    """Substrate (ptap) or NWell (ntap) tie along the tile's bottom, on Metal1."""
    box = (EDGE, activ[0], width - EDGE, activ[1])
    rect(cell, tech.ACTIV, box)
    if kind == "ptap":
        grow = tech.RULES["pSD.c1"]
        rect(cell, tech.PSD, (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))
    contacts(cell, box)
    rect(cell, tech.METAL1, (EDGE, metal[0], width - EDGE, metal[1]))


def riser(cell, net, x0, y0, top, risers):
    rect(cell, tech.METAL2, (x0, y0, x0 + RISER, top))
    risers.append(Riser(net, g(x0), g(x0 + RISER)))


# MOS
def mos_fingers(w, ng, m):
    """Fingers drawn for ng by m units of width w each: exactly ng * m, each as wide as the schematic's.

    A wide unit is never split into more fingers, because the kit's PSP cards give narrower fingers
    more leakage: the 80 um vbias pass device as eight 10 um fingers leaked 0.9 uA more at fast_cold
    and 125 C than as one.
    """
    fingers = ng * m
    if not tech.on_grid(w / ng):
        raise TileError(f"finger width {w / ng:g} um (w {w} um, ng {ng}) is off the {tech.GRID} um grid")
    return fingers


def mos_tile(name, device, w, l, ng, m, nets, devices=()):
    """An nmos or pmos with its fingers in one row, source bar below, gate bar above, tie strip at the bottom.

    nets maps d, g, s and b to the block's nets; risers from left: bulk, source, gate, drain.
    """
    if device not in ("nmos", "pmos"):
        raise TileError(f"{name}: device {device!r} is no MOS")
    fingers = mos_fingers(w, ng, m)
    total = w * m
    core = kit_cores.cell(device, w=f"{total:g}u", l=f"{l:g}u", ng=fingers)
    unit = _unit_geometry(core)
    activ_w, activ_h = tech.grid_um(unit.width), tech.grid_um(unit.height)
    strips = [tech.grid_um(x) for x in unit.strips]
    strip = tech.grid_um(unit.strip)
    gates = [(tech.grid_um(a), tech.grid_um(b)) for a, b in unit.gates]

    cell = gdstk.Cell(name)
    risers = []
    bulk_x, source_x = EDGE, EDGE + RISER_PITCH + 0.2
    dx = g(source_x + RISER + 0.9)
    dy = DEVICE_Y
    top_activ = dy + activ_h
    drain_x = g(dx + activ_w + 0.6)
    width = g(drain_x + RISER + EDGE)
    gate_line = (top_activ + GATE_LINE[0], top_activ + GATE_LINE[1])
    height = g(gate_line[1] + TOP_MARGIN)
    cell.add(gdstk.Reference(core, (dx, dy)))

    # TIE AND BULK RISER
    kind = "ptap" if device == "nmos" else "ntap"
    tie_strip(cell, width, kind)
    vias(cell, tech.VIA1, (bulk_x, TIE_METAL[0], bulk_x + RISER, TIE_METAL[1]))
    riser(cell, nets["b"], bulk_x, TIE_METAL[0], height, risers)
    if activ_h > SIDE_TIE_ABOVE:
        # a tall finger's top would lie beyond LU.a or LU.b from the bottom strip, so the tie also runs up its side
        side = (bulk_x, TIE_ACTIV[0], bulk_x + RISER, top_activ)
        rect(cell, tech.ACTIV, side)
        if kind == "ptap":
            grow = tech.RULES["pSD.c1"]
            rect(cell, tech.PSD, (side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow))
        inset = tech.RULES["Cnt.c"]
        for y in spread(TIE_ACTIV[1] + 0.3, side[3] - inset, CONTACT, CONTACT_PITCH):
            rect(cell, tech.CONT, (bulk_x + (RISER - CONTACT) / 2, y, bulk_x + (RISER + CONTACT) / 2, y + CONTACT))
        rect(cell, tech.METAL1, (bulk_x, TIE_METAL[0], bulk_x + RISER, top_activ))
        vias(cell, tech.VIA1, (bulk_x, TIE_METAL[1], bulk_x + RISER, top_activ))

    # SOURCE STRIPS DOWN TO THE SOURCE BAR
    sources = strips[0::2]
    for x in sources:
        rect(cell, tech.METAL1, (dx + x, SOURCE_BAR[0], dx + x + strip, dy + 0.1))
    rect(cell, tech.METAL1, (source_x, SOURCE_BAR[0], dx + sources[-1] + strip, SOURCE_BAR[1]))
    vias(cell, tech.VIA1, (source_x, SOURCE_BAR[0], source_x + RISER, SOURCE_BAR[1]), inset_y=0.1)
    riser(cell, nets["s"], source_x, SOURCE_BAR[0], height, risers)

    # DRAIN STRIPS TO A METAL2 BAR AND THE DRAIN RISER
    mid = dy + activ_h / 2
    bar = (g(mid - RISER / 2), g(mid + RISER / 2))
    pad = VIA1 + 0.02
    for x in strips[1::2]:
        centre = dx + x + strip / 2
        x0 = g(centre - pad / 2)
        rect(cell, tech.METAL1, (x0, bar[0] - 0.01, x0 + pad, bar[1] + 0.01))
        vias(cell, tech.VIA1, (x0, bar[0], x0 + pad, bar[1]), inset_x=0.01)
    first_drain = dx + strips[1] + strip / 2 - pad / 2
    rect(cell, tech.METAL2, (first_drain, bar[0], drain_x + RISER, bar[1]))
    riser(cell, nets["d"], drain_x, bar[0], height, risers)

    # GATE BAR AND GATE RISER
    gx0, gx1 = dx + gates[0][0], dx + gates[-1][1]
    centre = g((gx0 + gx1) / 2)
    if gx1 - gx0 < GATE_WIDE:
        gx0, gx1 = g(centre - GATE_WIDE / 2), g(centre + GATE_WIDE / 2)
    rect(cell, tech.GATPOLY, (gx0, top_activ + GATE_BAR[0], gx1, top_activ + GATE_BAR[1]))
    cy = g(top_activ + (GATE_BAR[0] + GATE_BAR[1]) / 2 - CONTACT / 2)
    for x in spread(gx0 + tech.RULES["Cnt.d"], gx1 - tech.RULES["Cnt.d"], CONTACT, CONTACT_PITCH):
        rect(cell, tech.CONT, (x, cy, x + CONTACT, cy + CONTACT))
    rect(cell, tech.METAL1, (gx0, gate_line[0], gx1, gate_line[1]))
    gate_x = g(centre - RISER / 2)
    vias(cell, tech.VIA1, (gate_x, gate_line[0], gate_x + RISER, gate_line[1]), inset_y=0.0)
    riser(cell, nets["g"], gate_x, gate_line[0], height, risers)

    if device == "pmos":
        rect(cell, tech.NWELL, (0, 0, width, height - TOP_MARGIN + 0.3))
    _check_risers(name, risers)
    return Tile(name, cell, width, height, risers, list(devices))


# NPN
class Npn:
    """Where the npn13G2 PCell draws its collector and base on Metal1 and its emitter bar on Metal2."""

    def __init__(self, cell):
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        pins = sorted(boxes.get(tech.METAL1_PIN, []), key=lambda box: box[1])
        bars = boxes.get(tech.METAL2, [])
        if len(pins) != 2 or len(bars) != 1:
            raise kit_cores.KitError(f"{cell.name} is not drawn as the npn13G2 PCell draws it")
        self.cell = cell
        self.base, self.collector = pins
        self.emitter = bars[0]
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()


def npn_tile(name, nx, nets, devices=()):
    """One npn13G2 over a substrate tie strip; risers from left: vss tie, base, emitter, collector."""
    core = Npn(kit_cores.cell("npn13G2", Nx=nx, le="0.9u"))
    cell = gdstk.Cell(name)
    risers = []
    tie_x = EDGE
    ox = g(EDGE - core.x0)
    base_x = g(ox + core.emitter[0] - 1.3)
    if base_x < tie_x + RISER_PITCH:
        ox = g(ox + tie_x + RISER_PITCH - base_x)
        base_x = g(ox + core.emitter[0] - 1.3)
    # The device's own pSD stands pSD.b clear of the tie strip's.
    oy = g(TIE_ACTIV[1] + tech.RULES["pSD.c1"] + 0.4 - core.y0)
    collector_x = g(ox + core.collector[2] + 0.4)
    width = g(max(ox + core.x1, collector_x + RISER) + EDGE)
    height = g(oy + core.y1 + TOP_MARGIN)
    cell.add(gdstk.Reference(core.cell, (ox, oy)))

    tie_strip(cell, width, "ptap")
    vias(cell, tech.VIA1, (tie_x, TIE_METAL[0], tie_x + RISER, TIE_METAL[1]))
    riser(cell, nets["s"], tie_x, TIE_METAL[0], height, risers)

    # BASE, out to the left on Metal1
    b0, b1 = oy + core.base[1], oy + core.base[3]
    rect(cell, tech.METAL1, (base_x, b0, ox + core.base[2], b1))
    vias(cell, tech.VIA1, (base_x, b0, base_x + RISER, b1), inset_y=0.01)
    riser(cell, nets["b"], base_x, b0, height, risers)

    # EMITTER, straight up from its Metal2 bar
    centre = ox + (core.emitter[0] + core.emitter[2]) / 2
    emitter_x = g(centre - RISER / 2)
    riser(cell, nets["e"], emitter_x, oy + core.emitter[1], height, risers)

    # COLLECTOR, out to the right on Metal1
    c0, c1 = oy + core.collector[1], oy + core.collector[3]
    rect(cell, tech.METAL1, (ox + core.collector[0], c0, collector_x + RISER, c1))
    vias(cell, tech.VIA1, (collector_x, c0, collector_x + RISER, c1), inset_y=0.01)
    riser(cell, nets["c"], collector_x, c0, height, risers)

    _check_risers(name, risers)
    return Tile(name, cell, width, height, risers, list(devices))


# MIM
CAP_SPACE = 3.0         # Metal5 plates of neighbouring units
CAP_STRAP = 2.0         # TopMetal1 and Metal5 straps joining the units


def cap_tile(name, side, units, nets, columns=None, devices=()):
    """cap_cmim units of one size in a grid, tops joined on TopMetal1, bottoms on Metal5, each brought to a
    Metal2 riser through a via stack above the grid, so that the risers to the channel stay short."""
    core = kit_cores.cell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    (cx0, cy0), (cx1, cy1) = core.bounding_box()
    plate = cx1 - cx0
    columns = columns or max(1, round(math.sqrt(units)))
    rows = math.ceil(units / columns)
    pitch = g(plate + CAP_SPACE)
    cell = gdstk.Cell(name)
    risers = []

    top_x, bottom_x = EDGE, EDGE + 3.0
    left = g(bottom_x + CAP_STRAP + 2.0)
    base = EDGE
    placed = 0
    for row in range(rows):
        for column in range(columns):
            if placed == units:
                break
            x, y = left + column * pitch - cx0, base + row * pitch - cy0
            cell.add(gdstk.Reference(core, (g(x), g(y))))
            placed += 1
    right = g(left + (columns - 1) * pitch + plate)
    array_top = g(base + (rows - 1) * pitch + plate)

    # BOTTOMS: Metal5 across the plates, rows and columns, up to a Metal5 bar over the grid
    bar = (g(array_top + 1.5), g(array_top + 1.5 + CAP_STRAP))
    for row in range(rows):
        y = base + row * pitch
        rect(cell, tech.METAL5, (left, g(y + plate / 2 - CAP_STRAP / 2), right, g(y + plate / 2 + CAP_STRAP / 2)))
    rect(cell, tech.METAL5, (bottom_x, bar[0], right, bar[1]))
    for column in range(columns):
        x = left + column * pitch
        rect(cell, tech.METAL5, (g(x + plate / 2 - CAP_STRAP / 2), base, g(x + plate / 2 + CAP_STRAP / 2), bar[1]))
    height = g(bar[1] + TOP_MARGIN)
    stack_box = (bottom_x, bar[0], bottom_x + CAP_STRAP, bar[1])
    for metal in (tech.METAL2, tech.METAL3, tech.METAL4):
        rect(cell, metal, stack_box)
    for cut in (tech.VIA2, tech.VIA3, tech.VIA4):
        vias(cell, cut, stack_box)
    riser(cell, nets["bottom"], bottom_x, bar[0], height, risers)

    # TOPS: TopMetal1 over every unit's top plate, joined by a TopMetal1 spine at the left
    inset = 0.22
    for row in range(rows):
        y = base + row * pitch
        rect(cell, tech.TOPMETAL1, (top_x, g(y + inset + 0.6), right - 0.6 - inset, g(y + plate - inset - 0.6)))
    spine_top = g(array_top - 0.6 - inset)
    rect(cell, tech.TOPMETAL1, (top_x, base + 0.6 + inset, top_x + CAP_STRAP, spine_top))
    pad = (top_x, g(spine_top - CAP_STRAP), top_x + CAP_STRAP, spine_top)
    for metal in (tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5):
        rect(cell, metal, pad)
    for cut in (tech.VIA2, tech.VIA3, tech.VIA4):
        vias(cell, cut, pad)
    vias(cell, tech.TOPVIA1, pad, inset_x=tech.RULES["TV1.d"], inset_y=tech.RULES["TV1.d"],
         size=tech.RULES["TV1.a"], pitch=tech.RULES["TV1.a"] + tech.RULES["TV1.b"])
    riser(cell, nets["top"], top_x, pad[1], height, risers)

    width = g(right + EDGE)
    _check_risers(name, risers)
    return Tile(name, cell, width, height, risers, list(devices))


# STRINGS
def view_tile(name, view, devices=()):
    """A primitive's view (an rppd string in its ring) with each Metal1 pin brought to a riser."""
    (x0, y0), (x1, y1) = view.cell.bounding_box()
    ox, oy = g(EDGE - x0), g(EDGE - y0)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(view.cell, (ox, oy)))
    height = g(oy + y1 + TOP_MARGIN + 1.0)
    width = g(ox + x1 + EDGE)
    risers = []
    for pin in view.pins:
        if pin.layer != tech.METAL1:
            raise TileError(f"{name}: pin {pin.name} of {view.name} is not on Metal1")
        px0, py0, px1, py1 = pin.box
        centre = ox + (px0 + px1) / 2
        x = g(centre - RISER / 2)
        if pin.name in ("vss",):
            # the ring's corner square: the riser starts on it
            x = g(ox + px0)
        rect(cell, tech.METAL1, (x, oy + py0, x + RISER, oy + py1))
        vias(cell, tech.VIA1, (x, oy + py0, x + RISER, oy + py1), inset_y=(py1 - py0 - VIA1) / 2)
        riser(cell, pin.name, x, oy + py0, height, risers)
    _check_risers(name, risers)
    return Tile(name, cell, width, height, risers, list(devices))


def _check_risers(name, risers):
    ordered = sorted(risers, key=lambda item: item.x0)
    for left, right in zip(ordered, ordered[1:]):
        if right.x0 - left.x1 < tech.RULES["Mn.e"] - 1e-9:
            raise TileError(f"{name}: risers {left.net} and {right.net} are {right.x0 - left.x1:.3f} um apart")
