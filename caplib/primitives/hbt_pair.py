"""Matched pair of npn13G2 with end dummies in a ptap guard ring."""

import math
import re

import gdstk

from caplib import kit as kit_cores
from caplib import tech
from caplib.primitives.guard_ring import guard_ring
from caplib.view import Pin, View, label_pin

# RULES, um; Via2 takes the same figures as Via1
VIA_SIZE = tech.RULES["V1.a"]
VIA_SPACE = tech.RULES["V1.b"]
VIA_ARRAY_SPACE = tech.RULES["V1.b1"]   # along x in arrays of three or more rows
VIA_ENDCAP = tech.RULES["V1.c1"]
VIA_SIDE = 0.025                        # past V1.c (0.01) and Vn.c (0.005)
VIA_ENCLOSURE = tech.RULES["Vn.c"]
M2_WIDE_SPACE = tech.RULES["Mn.e"]
M1_WIDE_SPACE = tech.RULES["M1.e"]

# PCELL
EMITTERS = (1, 10)      # Nx of the npn13G2 PCell and of its model
EMITTER_LENGTH = 0.9    # the kit's deck takes an emitter of exactly 0.07 um by 0.9 um
EMITTER_WIDTH = 0.07

# ARRANGEMENT, um
BASE_STRAP = 0.7        # two Via1 across
COLUMN_GAP = 0.3        # base strap to emitter strap
STRAP_OUT = 1.0         # straps reach this far past the ring, where the pins sit
BRIDGE = 0.6            # Metal2 from the ring onto the dummies' plate

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
PORTS = ["c1", "b1", "e1", "c2", "b2", "e2", "vss"]


def _units(value):
    return tech.grid_units(value)


def _um(units):
    return tech.grid_um(units)


# PARAMETERS
def _whole(what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"hbt_pair {what} must be a whole number, not {value!r}")
    return value


def _length(what, value):
    value = tech.number("hbt_pair", what, value)
    if not tech.on_grid(value):
        raise ValueError(f"hbt_pair {what} {value} um is off the {tech.GRID} um grid")
    return value


def _check_emitters(emitters):
    emitters = _whole("emitters", emitters)
    low, high = EMITTERS
    if not low <= emitters <= high:
        raise ValueError(f"hbt_pair emitters (Nx) = {emitters} is outside {low} to {high}, the range of the "
                         f"npn13G2 PCell and its model")
    return emitters


def _check_emitter_length(length):
    length = tech.number("hbt_pair", "emitter length", length)
    if abs(length - EMITTER_LENGTH) > 1e-9:
        raise ValueError(f"hbt_pair emitter length {length:g} um: the kit's LVS deck recognises an npn13G2 only "
                         f"with a {EMITTER_WIDTH} um by {EMITTER_LENGTH} um emitter (npn13G2 is a fixed device)")
    return length


def _check_dummies(dummies):
    dummies = _whole("dummies", dummies)
    if dummies < 0:
        raise ValueError(f"hbt_pair dummies = {dummies}: the count at each end cannot be negative")
    return dummies


def _check_spacing(spacing, core):
    """Gap between the tie Activ of neighbouring devices, in grid units."""
    gap = _units(_length("spacing", spacing))
    if gap < _units(tech.RULES["Act.b"]):
        raise ValueError(f"hbt_pair spacing {_um(gap)} um is under Act.b ({tech.RULES['Act.b']} um) "
                         f"between the devices' tie Activ")
    implant = gap - 2 * core.implant_reach
    if 0 < implant < _units(tech.RULES["pSD.b"]):
        raise ValueError(f"hbt_pair spacing {_um(gap)} um leaves {_um(implant)} um between the devices' pSD, "
                         f"under pSD.b ({tech.RULES['pSD.b']} um); use at most "
                         f"{_um(2 * core.implant_reach)} um, where they merge, or at least "
                         f"{_um(2 * core.implant_reach + _units(tech.RULES['pSD.b']))} um")
    return gap


# DEVICE CORE
def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(_units(v) for v in (x0, y0, x1, y1))


def _shapes(cell, layer):
    return [_box(polygon) for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


class Core:
    """Where the npn13G2 PCell puts its tie Activ, terminals and emitter stripes, in grid units."""

    def __init__(self, cell):
        self.cell = cell
        activ = _shapes(cell, tech.ACTIV)
        implant = _shapes(cell, tech.PSD)
        pins = sorted(_shapes(cell, tech.METAL1_PIN), key=lambda box: box[1])
        bars = _shapes(cell, tech.METAL2)
        if not activ or not implant or len(pins) != 2 or len(bars) != 1:
            raise kit_cores.KitError(f"{cell.name} is not drawn as the npn13G2 PCell draws it "
                                     f"(tie Activ, pSD, collector and base pins on Metal1, emitter bar on Metal2)")
        self.tie = max(activ, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        outer = max(implant, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.implant_reach = self.tie[0] - outer[0]
        self.base, self.collector = pins
        self.emitter = bars[0]
        self.stripes = sorted(box for box in _shapes(cell, tech.METAL1)
                              if box[1] >= self.base[3] and box[3] <= self.collector[1])
        if not self.stripes:
            raise kit_cores.KitError(f"{cell.name} has no emitter stripe on Metal1")
        # The straps leave the strips at Mn.e from the emitter bar, and the base strap must still hold its vias.
        room = (self.collector[1] - self.emitter[3], self.emitter[1] - self.base[3] + _units(VIA_SIDE - VIA_ENCLOSURE))
        if min(room) < _units(M2_WIDE_SPACE):
            raise kit_cores.KitError(f"{cell.name} leaves under Mn.e ({M2_WIDE_SPACE} um) of Metal2 room "
                                     f"between its emitter bar and a terminal strip")

    @property
    def width(self):
        return self.tie[2] - self.tie[0]


# DRAWING
class Drawing:
    """Shapes of the left half in grid units, each drawn again mirrored about the row's centre."""

    def __init__(self, cell, twice_centre):
        self.cell = cell
        self.twice_centre = twice_centre

    def mirror_x(self, x):
        return self.twice_centre - x

    def both(self, layer, box):
        x0, y0, x1, y1 = box
        for left, right in ((x0, x1), (self.mirror_x(x1), self.mirror_x(x0))):
            self.cell.add(gdstk.rectangle((_um(left), _um(y0)), (_um(right), _um(y1)),
                                          layer=layer[0], datatype=layer[1]))

    def vias(self, layer, box, side_x, side_y):
        """A full array of vias inside box, kept side_x and side_y from its edges."""
        size, pitch = _units(VIA_SIZE), _units(VIA_SIZE + VIA_SPACE)
        x0, y0, x1, y1 = box[0] + side_x, box[1] + side_y, box[2] - side_x, box[3] - side_y
        rows = (y1 - y0 - size) // pitch + 1
        step = _units(VIA_SIZE + VIA_ARRAY_SPACE) if rows >= 3 else pitch
        columns = (x1 - x0 - size) // step + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"hbt_pair has no room for a via in {tuple(_um(v) for v in box)}")
        left = x0 + (x1 - x0 - (columns - 1) * step - size) // 2
        bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) // 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * step, bottom + row * pitch
                self.both(layer, (x, y, x + size, y + size))


def _even(box):
    """The box trimmed to an even number of grid steps across, so that a label at its centre lands on the grid."""
    x0, y0, x1, y1 = box
    return x0, y0, x1 - (x1 - x0) % 2, y1 - (y1 - y0) % 2


def _netlist(name, emitters, dummies, self_heating=True):
    device = f"npn13G2 Nx={emitters} le={EMITTER_LENGTH}u we={EMITTER_WIDTH}u"
    if not self_heating:
        device += " selft=0"
    lines = [f"* npn13G2 pair {name}, {dummies} dummy a side with collector, base and emitter on vss",
             f".subckt {name} {' '.join(PORTS)}",
             f"XQ1 c1 b1 e1 vss {device}",
             f"XQ2 c2 b2 e2 vss {device}"]
    for index in range(2 * dummies):
        lines.append(f"XD{index + 1} vss vss vss vss {device}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def hbt_pair(name, emitters=2, emitter_length=EMITTER_LENGTH, spacing=tech.RULES["Act.b"], dummies=1,
             ring_width=None, self_heating=True, kit=tech.KIT):
    """Two npn13G2 that mirror about the row's centre, end dummies on vss, all in a ptap ring on vss."""
    tech.require_kit(kit)
    if not isinstance(self_heating, bool):
        raise ValueError(f"hbt_pair self_heating must be true or false, not {self_heating!r}")
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise ValueError(f"hbt_pair name must be a plain identifier, not {name!r}")
    emitters = _check_emitters(emitters)
    emitter_length = _check_emitter_length(emitter_length)
    dummies = _check_dummies(dummies)

    core = Core(kit_cores.cell("npn13G2", Nx=emitters, le=f"{emitter_length:g}u"))
    gap = _check_spacing(spacing, core)

    # RING
    ring_args = {} if ring_width is None else {"width": ring_width}
    # The ring's pSD stays pSD.b clear of the devices' own, so that the ring closes on pSD around them.
    reach = _units(tech.RULES["pSD.c1"] + tech.RULES["pSD.b"]) + core.implant_reach
    count = 2 * dummies + 2
    row = count * core.width + (count - 1) * gap
    box = (0, core.tie[1] - reach, row + 2 * reach, core.tie[3] + reach)
    ring = guard_ring(f"{name}_ring", tuple(_um(v) for v in box), kind="ptap", net="vss", kit=kit, **ring_args)
    width = _units(ring.params["width"])
    outer = (box[0] - width, box[1] - width, box[2] + width, box[3] + width)

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(ring.cell))
    drawing = Drawing(cell, box[0] + box[2])

    # DEVICES
    placements = []
    for index in range(count):
        mirrored = index >= count // 2
        twin = count - 1 - index if mirrored else index
        origin = reach + twin * (core.width + gap) - core.tie[0]
        if mirrored:
            origin = drawing.mirror_x(origin)
        cell.add(gdstk.Reference(core.cell, (_um(origin), 0), rotation=math.pi if mirrored else 0,
                                 x_reflection=mirrored))
        role = "Q1" if index == dummies else "Q2" if index == count - 1 - dummies else "dummy"
        placements.append({"role": role, "origin": [_um(origin), 0.0], "mirrored": mirrored})

    # DUMMIES ON VSS
    if dummies:
        inner = reach + (dummies - 1) * (core.width + gap) - core.tie[0]
        plate = (box[0] + _units(M1_WIDE_SPACE), core.base[1], inner + core.stripes[0][2], core.collector[3])
        drawing.both(tech.METAL1, plate)

        # Metal2 joins the plate to the ring, whose Metal1 must stay a closed loop.
        bridge = (outer[0], plate[1], plate[0] + _units(BRIDGE), plate[3])
        drawing.both(tech.METAL2, bridge)
        side, endcap = _units(VIA_SIDE), _units(VIA_ENDCAP)
        drawing.vias(tech.VIA1, (outer[0], plate[1], box[0], plate[3]), side, endcap)
        drawing.vias(tech.VIA1, (plate[0], plate[1], bridge[2], plate[3]), side, endcap)

    # TERMINAL STRAPS
    origin = reach + dummies * (core.width + gap) - core.tie[0]
    collector = tuple(v + origin * (n % 2 == 0) for n, v in enumerate(core.collector))
    base = tuple(v + origin * (n % 2 == 0) for n, v in enumerate(core.base))
    emitter = tuple(v + origin * (n % 2 == 0) for n, v in enumerate(core.emitter))
    top, bottom = outer[3] + _units(STRAP_OUT), outer[1] - _units(STRAP_OUT)
    side, endcap = _units(VIA_SIDE), _units(VIA_ENDCAP)

    collector_strap = (collector[0], collector[1], collector[2], top)
    drawing.both(tech.METAL2, collector_strap)
    drawing.vias(tech.VIA1, collector, endcap, side)

    base_strap = (base[0], bottom, base[0] + _units(BASE_STRAP), emitter[1] - _units(M2_WIDE_SPACE))
    drawing.both(tech.METAL2, base_strap)
    drawing.vias(tech.VIA1, (base_strap[0], base[1], base_strap[2], base[3]), endcap, side)

    emitter_strap = (base_strap[2] + _units(COLUMN_GAP), bottom, emitter[2], emitter[3])
    if emitter_strap[2] - emitter_strap[0] < _units(VIA_SIZE) + 2 * endcap:
        raise ValueError(f"hbt_pair emitter strap {_um(emitter_strap[2] - emitter_strap[0])} um is too narrow "
                         f"for one Via2 (V2.a, V2.c1)")
    drawing.both(tech.METAL3, emitter_strap)
    drawing.vias(tech.VIA2, (emitter_strap[0], emitter[1], emitter_strap[2], emitter[3]), endcap, endcap)

    # PINS
    pins = []
    ends = {"c": (tech.METAL2, (collector_strap[0], outer[3], collector_strap[2], top)),
            "b": (tech.METAL2, (base_strap[0], bottom, base_strap[2], outer[1])),
            "e": (tech.METAL3, (emitter_strap[0], bottom, emitter_strap[2], outer[1]))}
    texts = {tech.METAL2: (tech.METAL2_TEXT, tech.METAL2_PIN), tech.METAL3: (tech.METAL3_TEXT, tech.METAL3_PIN),
             tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN)}
    for terminal, (layer, end) in ends.items():
        x0, y0, x1, y1 = _even(end)
        for suffix, (left, right) in (("1", (x0, x1)), ("2", (drawing.mirror_x(x1), drawing.mirror_x(x0)))):
            pins.append(Pin(terminal + suffix, layer, tuple(_um(v) for v in (left, y0, right, y1))))
    pins.append(ring.pins[0])
    for pin in pins:
        label_pin(cell, pin, *texts[pin.layer])
    pins.sort(key=lambda pin: PORTS.index(pin.name))

    params = {"emitters": emitters, "emitter_length": emitter_length, "spacing": _um(gap), "dummies": dummies,
              "centre_x": _um(box[0] + box[2]) / 2, "devices": placements, "ring": ring.rings[0].record()}
    return View(name, cell, _netlist(name, emitters, dummies, self_heating), list(PORTS), pins=pins, rings=ring.rings,
                params=params, kit=kit)
