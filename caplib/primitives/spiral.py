"""Symmetric octagonal TopMetal2 spiral with a centre tap, marked as the kit's inductor3."""

import math

import gdstk

from caplib import spiral_model, tech
from caplib.view import Pin, View, label_pin

SQRT2 = math.sqrt(2.0)
MARGIN = spiral_model.MARGIN     # marker beyond the outer turn, as the kit's inductor PCells draw it
PIN_DEPTH = 1.0         # pins reach this far on each side of the marker's edge
TAP_DROP = 10.0         # centre of the tap's horizontal run below the outer turn, at least TM2.b clear


def _ceil_units(value):
    return int(math.ceil(value / tech.GRID - 1e-9))


def _floor_units(value):
    return int(math.floor(value / tech.GRID + 1e-9))


class Geometry:
    """Turn radii, crossover and port positions of one spiral, in grid units."""

    def __init__(self, turns, width, space, inner_diameter):
        if isinstance(turns, bool) or not isinstance(turns, int):
            raise ValueError(f"spiral turns must be a whole number, not {turns!r}")
        if turns < 2:
            raise ValueError(f"spiral turns must be 2 or more for a centre tap, not {turns}")
        width = tech.number("spiral", "width", width)
        space = tech.number("spiral", "space", space)
        inner_diameter = tech.number("spiral", "inner diameter", inner_diameter)
        if width < tech.RULES["TM2.a"] - 1e-9:
            raise ValueError(f"spiral width {width} um is under TM2.a ({tech.RULES['TM2.a']} um)")
        if space < tech.RULES["TM2.b"] - 1e-9:
            raise ValueError(f"spiral space {space} um is under TM2.b ({tech.RULES['TM2.b']} um)")
        for name, value in (("width", width), ("space", space)):
            if not tech.on_grid(value):
                raise ValueError(f"spiral {name} {value} um is off the {tech.GRID} um grid")
        room = MARGIN - 2 * PIN_DEPTH
        if width + space > room + 1e-9:
            raise ValueError(f"spiral width plus space {width + space:g} um leaves the centre tap no room "
                             f"at TM2.b between the outer turn and the marker (at most {room:g} um)")
        if not tech.on_grid(inner_diameter / 2):
            raise ValueError(f"spiral inner diameter {inner_diameter} um must be an even number of grid steps")

        self.turns = turns
        self.width = width
        self.space = space
        self.inner_diameter = inner_diameter
        w = tech.grid_units(width)
        s = tech.grid_units(space)
        self.w, self.s, self.p = w, s, w + s

        # crossover ring ends keep TM2.b to the 45-degree bridge
        self.gap = _ceil_units(space * (SQRT2 - 0.5) + width * SQRT2 / 2) + 2
        self.lead = self.gap + w + s + w // 2 + w % 2      # port lead centre, clear of crossover TopMetal1

        # flats and 45-degree edges of every turn, width and space never under w and s
        self.a_in, self.a_out, self.c_in, self.c_out = [], [], [], []
        c_width = _ceil_units(width * SQRT2)
        c_space = _ceil_units(space * SQRT2)
        for k in range(turns):
            a_in = tech.grid_units(inner_diameter / 2) + k * self.p
            c_in = tech.grid_units(tech.grid_um(a_in) * SQRT2)
            if k:
                c_in = max(c_in, self.c_out[-1] + c_space)
            self.a_in.append(a_in)
            self.a_out.append(a_in + w)
            self.c_in.append(c_in)
            self.c_out.append(c_in + c_width)

        # pads and crossovers sit on the innermost flat
        flat = self.c_in[0] - self.a_in[0]
        if self.lead + w // 2 + w % 2 > flat:
            smallest = 2 * tech.grid_um(self.lead + w) / (SQRT2 - 1)
            raise ValueError(
                f"spiral inner diameter {inner_diameter} um leaves no room for the port pads and "
                f"crossovers at TM2.b; it must be at least about {smallest:.1f} um")

        self.marker_apothem = self.a_out[-1] + tech.grid_units(MARGIN)
        self.marker_c = self.c_out[-1] + tech.grid_units(MARGIN * SQRT2)
        self.tap_x = self.lead + w + s + w

    def port_side(self):
        """+1 when the innermost turn opens at the top, -1 at the bottom."""
        return 1 if self.turns % 2 else -1

    def crossover_side(self, k):
        """Side of the crossover between turn k and turn k + 1 (+1 top, -1 bottom)."""
        return 1 if (self.turns - 2 - k) % 2 == 0 else -1


def _octagon(apothem, c):
    h = c - apothem
    return [(h, -apothem), (apothem, -h), (apothem, h), (h, apothem),
            (-h, apothem), (-apothem, h), (-apothem, -h), (-h, -apothem)]


def _scaled(points):
    return [(tech.grid_um(x), tech.grid_um(y)) for x, y in points]


def _flip(points, side):
    return [(x, y * side) for x, y in points]


def _mirror(points):
    return [(-x, y) for x, y in points]


def _box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def _via_array(x0, y0, size):
    """TopVia2 squares centred in a size by size pad at (x0, y0), in um."""
    via = tech.RULES["TV2.a"]
    pitch = via + tech.RULES["TV2.b"]
    count = tech.topvia2_side(size)
    if count < 1:
        raise ValueError(f"pad of {size} um holds no TopVia2 (TV2.c, TV2.d)")
    span = count * via + (count - 1) * tech.RULES["TV2.b"]
    start_x = tech.to_grid(x0 + (size - span) / 2)
    start_y = tech.to_grid(y0 + (size - span) / 2)
    shapes = []
    for i in range(count):
        for j in range(count):
            x = tech.to_grid(start_x + i * pitch)
            y = tech.to_grid(start_y + j * pitch)
            shapes.append(gdstk.rectangle((x, y), (x + via, y + via), layer=tech.TOPVIA2[0], datatype=tech.TOPVIA2[1]))
    return shapes


def _bridge(geo, k, side):
    """TopMetal2 band from turn k left of the axis to turn k + 1 right of it."""
    w, p = geo.w, geo.p
    a_in, a_out = geo.a_in[k], geo.a_out[k]
    reach = geo.gap + w
    centre = a_in + w / 2
    low = _floor_units(tech.grid_um(centre + p / 2) - geo.width / SQRT2)     # y - x on the lower edge
    high = _ceil_units(tech.grid_um(centre + p / 2) + geo.width / SQRT2)     # y - x on the upper edge
    points = [(-reach, a_in), (a_in - low, a_in), (a_in + p - low, a_in + p), (reach, a_in + p),
              (reach, a_out + p), (a_out + p - high, a_out + p), (a_out - high, a_out),
              (-reach, a_out)]
    return _flip(points, side)


def _turn_cuts(geo):
    """Boxes removed from each turn's band: crossovers and the innermost turn's port opening."""
    cuts = {k: [] for k in range(geo.turns)}
    for k in range(geo.turns - 1):
        side = geo.crossover_side(k)
        for turn in (k, k + 1):
            cut = [(-geo.gap, geo.a_in[turn] - 1), (geo.gap, geo.a_in[turn] - 1),
                   (geo.gap, geo.a_out[turn] + 1), (-geo.gap, geo.a_out[turn] + 1)]
            cuts[turn].append(_flip(cut, side))
    opening = geo.lead - geo.w // 2
    side = geo.port_side()
    cuts[0].append(_flip(_box(-opening, geo.a_in[0] - 1, opening, geo.a_out[0] + 1), side))
    return cuts


def centre_line(geo):
    """Ordered centre-line points from LA to LB through every turn, in um."""
    w2 = geo.w / 2
    y_pin = -geo.marker_apothem - tech.grid_units(PIN_DEPTH)
    radius = [a + w2 for a in geo.a_in]
    diagonal = [(ci + co) / 2 for ci, co in zip(geo.c_in, geo.c_out)]

    def around(k, x_from, side_from, hand):
        """Turn k from side_from at x_from, round the flat on hand (-1 left, +1 right)."""
        r, h = radius[k], diagonal[k] - radius[k]
        y = r * side_from
        return [(x_from, y), (hand * h, y), (hand * r, h * side_from),
                (hand * r, -h * side_from), (hand * h, -y)]

    branch = [(-geo.lead, y_pin)]
    side = geo.port_side()
    hand = -1
    x = -geo.lead
    for k in range(geo.turns):
        branch += around(k, x, side, hand)
        side = -side
        if k == geo.turns - 1:
            branch.append((0, radius[k] * side))
            break
        half = geo.p / 2
        branch.append((hand * half, radius[k] * side))
        branch.append((-hand * half, radius[k + 1] * side))
        hand = -hand
        x = hand * half

    path = branch + [(-x, y) for x, y in reversed(branch[:-1])]
    cleaned = [path[0]]
    for point in path[1:]:
        if point != cleaned[-1]:
            cleaned.append(point)
    return _scaled(cleaned)


def draw(geo, name):
    cell = gdstk.Cell(name)
    w = geo.w
    tm2, tm1 = [], []

    # TURNS
    cuts = _turn_cuts(geo)
    for k in range(geo.turns):
        outer = gdstk.Polygon(_scaled(_octagon(geo.a_out[k], geo.c_out[k])))
        inner = gdstk.Polygon(_scaled(_octagon(geo.a_in[k], geo.c_in[k])))
        band = gdstk.boolean(outer, inner, "not")
        for cut in cuts[k]:
            band = gdstk.boolean(band, gdstk.Polygon(_scaled(cut)), "not")
        tm2 += band

    # CROSSOVERS
    for k in range(geo.turns - 1):
        side = geo.crossover_side(k)
        bridge = _bridge(geo, k, side)
        tm2.append(gdstk.Polygon(_scaled(bridge)))
        tm1.append(gdstk.Polygon(_scaled(_mirror(bridge))))
        for turn, hand in ((k, 1), (k + 1, -1)):
            x0 = geo.gap if hand > 0 else -geo.gap - w
            y0 = geo.a_in[turn] if side > 0 else -geo.a_out[turn]
            for via in _via_array(tech.grid_um(x0), tech.grid_um(y0), geo.width):
                cell.add(via)

    # PORT LEADS
    y_pin = -geo.marker_apothem - tech.grid_units(PIN_DEPTH)
    side = geo.port_side()
    pad_y0 = geo.a_in[0] if side > 0 else -geo.a_out[0]
    lead_top = geo.a_out[0] if side > 0 else -geo.a_in[0]
    half = w // 2
    for hand in (-1, 1):
        x0 = hand * geo.lead - half
        tm1.append(gdstk.Polygon(_scaled(_box(x0, y_pin, x0 + w, lead_top))))
        for via in _via_array(tech.grid_um(x0), tech.grid_um(pad_y0), geo.width):
            cell.add(via)

    # STRAPS ACROSS THE HOLE
    # With odd turns the leads cross the hole, and TopMetal2 over them halves their resistance
    # there. Each strap joins the innermost turn's pad, so the deck still counts one piece a turn.
    if side > 0:
        strap_y0 = -geo.a_in[0] + geo.s
        for hand in (-1, 1):
            x0 = hand * geo.lead - half
            tm2.append(gdstk.Polygon(_scaled(_box(x0, strap_y0, x0 + w, geo.a_in[0] + 1))))
            for via in _via_array(tech.grid_um(x0), tech.grid_um(strap_y0), geo.width):
                cell.add(via)

    # CENTRE TAP
    # The deck orders the terminals by x, so LC leaves right of LB to keep the order LA LB LC.
    top = -geo.a_out[-1]
    run = -geo.a_out[-1] - max(tech.grid_units(TAP_DROP), geo.s + half + w % 2)
    tm2.append(gdstk.Polygon(_scaled(_box(-half, run - half, half, top + 1))))
    tm2.append(gdstk.Polygon(_scaled(_box(-half, run - half, geo.tap_x + half, run + w - half))))
    tm2.append(gdstk.Polygon(_scaled(_box(geo.tap_x - half, y_pin, geo.tap_x + half, run + w - half))))

    for polygon in gdstk.boolean(tm2, [], "or", layer=tech.TOPMETAL2[0], datatype=tech.TOPMETAL2[1]):
        cell.add(polygon)
    for polygon in gdstk.boolean(tm1, [], "or", layer=tech.TOPMETAL1[0], datatype=tech.TOPMETAL1[1]):
        cell.add(polygon)

    # MARKERS
    marker = _scaled(_octagon(geo.marker_apothem, geo.marker_c))
    for layer in [tech.IND, tech.PWELL_BLOCK, tech.NORCX] + tech.NOFILL:
        cell.add(gdstk.Polygon(marker, layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.Label("inductor3", (0, tech.grid_um(geo.a_in[0] // 2)), layer=tech.TEXT[0], texttype=tech.TEXT[1]))

    # PINS
    pins = []
    edge = -geo.marker_apothem
    depth = tech.grid_units(PIN_DEPTH)
    for pin_name, x, text, metal_pin in (("LA", -geo.lead, tech.TOPMETAL1_TEXT, tech.TOPMETAL1_PIN),
                                         ("LB", geo.lead, tech.TOPMETAL1_TEXT, tech.TOPMETAL1_PIN),
                                         ("LC", geo.tap_x, tech.TOPMETAL2_TEXT, tech.TOPMETAL2_PIN)):
        box = tuple(tech.grid_um(v) for v in (x - half, edge - depth, x - half + w, edge + depth))
        pin = Pin(pin_name, metal_pin[:1] + (0,), box)
        label_pin(cell, pin, tech.IND_TEXT, tech.IND_PIN)
        label_pin(cell, pin, text, metal_pin)
        pins.append(pin)
    return cell, pins


def instance(geo, substrate, name="XL1"):
    """The model's instance line for this geometry, with the substrate on the given net."""
    return (f"{name} LA LB LC {substrate} inductor3 w={geo.width:g}u s={geo.space:g}u "
            f"d={geo.inner_diameter:g}u nr_r={geo.turns}")


def spiral(name, turns, width, space, inner_diameter, kit=tech.KIT):
    """The spiral as a View whose netlist instantiates our inductor3 model."""
    tech.require_kit(kit)
    geo = Geometry(turns, width, space, inner_diameter)
    cell, pins = draw(geo, name)
    params = {"turns": turns, "width": geo.width, "space": geo.space,
              "inner_diameter": geo.inner_diameter,
              "outer_diameter": tech.grid_um(2 * geo.a_out[-1])}
    netlist = f".subckt {name} LA LB LC SUB\n{instance(geo, 'SUB')}\n.ends {name}\n"
    view = View(name, cell, netlist, ["LA", "LB", "LC"], pins=pins, params=params, kit=kit)
    view.geometry = geo
    return view
