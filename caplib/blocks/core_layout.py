"""Layout of the oscillator's core: spiral, pair, tank and tail placed and wired inside the tank ring."""

import gdstk

from caplib import tech
from caplib.blocks import colpitts, tiles
from caplib.primitives.guard_ring import guard_ring
from caplib.view import Pin, Ring, View, label_pin

KEEPOUT = 30.0          # spiral to every other metal, its own leads aside
RING_WIDTH = 2.0        # tank ring
RING_MARGIN = 4.0       # placements to the tank ring's inner edge
BAR_MARGIN = 1.0        # base bars to the tank ring's inner edge, small to keep the spiral leads short

# WIRING, um
STRAP = 2.0             # emitter strap on Metal5 and TopMetal1 over the tank's inner tabs
BASE_BAR = 4.0          # TopMetal1 from the spiral lead to the C1 top tab
BASE_OVERLAP = 1.0      # base bar over the C1 top tab
RISE = 10.0             # pair's pin ends below the base bar
RUN = 1.0               # emitter run on Metal3 from the pair to the strap
PAD = 1.64              # base via stack, TM1.a across
VCC_WIDTH = 3.0         # collector bar and the TopMetal2 line to the vcc pin
LINK = 3.0              # Metal2 links from the pair's ring to the tank's vss bar
LINK_X = 11.0           # inner edge of each link from the axis
TAIL_GAP = 4.0          # tank to tail
CHANNEL = 1.0           # tail's output runs on Metal4 below the tank
LANE_SPACE = 0.6
PIN = 2.0               # pin squares of the core
VSS_LEAD = 3.0          # Metal1 from the spiral's ring down to the tank ring

# Vias: size, space and the metal's enclosure all round, um
VIAS = {
    tech.VIA1: (tech.RULES["V1.a"], tech.RULES["V1.b1"], tech.RULES["V1.c1"]),
    tech.VIA2: (tech.RULES["V1.a"], tech.RULES["V1.b1"], tech.RULES["Vn.c1"]),
    tech.VIA3: (tech.RULES["V1.a"], tech.RULES["V1.b1"], tech.RULES["Vn.c1"]),
    tech.VIA4: (tech.RULES["V1.a"], tech.RULES["V1.b1"], tech.RULES["Vn.c1"]),
    tech.TOPVIA1: (tech.RULES["TV1.a"], tech.RULES["TV1.b"], tech.RULES["TV1.d"]),
    tech.TOPVIA2: (tech.RULES["TV2.a"], tech.RULES["TV2.b"], max(tech.RULES["TV2.c"], tech.RULES["TV2.d"])),
}
METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5, tech.TOPMETAL1, tech.TOPMETAL2]
CUTS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4, tech.TOPVIA1, tech.TOPVIA2]
TEXTS = {
    tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN),
    tech.METAL3: (tech.METAL3_TEXT, tech.METAL3_PIN),
    tech.TOPMETAL1: (tech.TOPMETAL1_TEXT, tech.TOPMETAL1_PIN),
    tech.TOPMETAL2: (tech.TOPMETAL2_TEXT, tech.TOPMETAL2_PIN),
}


class CoreError(ValueError):
    """The parts cannot be placed as the core needs them."""


# DRAWING
_g = tiles.g


def _rect(cell, layer, box):
    tiles.rect(cell, layer, box, error=CoreError)


def mirror(box):
    """The box mirrored about the core's centre line x = 0."""
    x0, y0, x1, y1 = box
    return (-x1, y0, -x0, y1)


def _vias(cell, layer, box):
    size, space, inset = VIAS[layer]
    x0, y0, x1, y1 = (tech.grid_units(v) for v in box)
    size_u, pitch_u, inset_u = (tech.grid_units(v) for v in (size, size + space, inset))
    placed = 0
    columns = (x1 - x0 - 2 * inset_u - size_u) // pitch_u + 1
    rows = (y1 - y0 - 2 * inset_u - size_u) // pitch_u + 1
    if columns < 1 or rows < 1:
        raise CoreError(f"no room for {layer} in {box}")
    left = x0 + (x1 - x0 - (columns - 1) * pitch_u - size_u) // 2
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch_u - size_u) // 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch_u, bottom + row * pitch_u
            cell.add(gdstk.rectangle((tech.grid_um(x), tech.grid_um(y)),
                                     (tech.grid_um(x + size_u), tech.grid_um(y + size_u)),
                                     layer=layer[0], datatype=layer[1]))
            placed += 1
    return placed


def stack(cell, box, low, high):
    """Pads of every metal from low to high over one box, with full via arrays between them."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        _rect(cell, metal, box)
    for cut in CUTS[first:last]:
        _vias(cell, cut, box)


class Placement:
    """A part's cell placed at an origin, optionally mirrored top to bottom."""

    def __init__(self, view, origin, flipped=False):
        self.view = view
        self.origin = origin
        self.flipped = flipped

    def reference(self):
        return gdstk.Reference(self.view.cell, self.origin, x_reflection=self.flipped)

    def box(self, box):
        x0, y0, x1, y1 = box
        ox, oy = self.origin
        if self.flipped:
            return (_g(x0 + ox), _g(oy - y1), _g(x1 + ox), _g(oy - y0))
        return (_g(x0 + ox), _g(y0 + oy), _g(x1 + ox), _g(y1 + oy))

    def bounds(self):
        (x0, y0), (x1, y1) = self.view.cell.bounding_box()
        return self.box((x0, y0, x1, y1))

    def pin(self, name, layer=None):
        found = [pin for pin in self.view.pins if pin.name == name and (layer is None or tuple(pin.layer) == layer)]
        if len(found) != 1:
            where = "" if layer is None else f" on layer {layer[0]}/{layer[1]}"
            raise CoreError(f"{self.view.name} has {len(found)} pins named {name}{where}, the core needs one")
        return self.box(found[0].box)


def _check_symmetric(owner, left, right):
    if any(abs(a - b) > 1e-6 for a, b in zip(mirror(left), right)):
        raise CoreError(f"{owner}: {right} is not the mirror image of {left} about the centre line")


# CORE
def colpitts_core(name, parts, keepout=KEEPOUT, ring_width=RING_WIDTH, kit=tech.KIT):
    """The core placed from the views of its parts (a dict of spiral, pair, tank and tail)."""
    tech.require_kit(kit)
    missing = sorted(set(colpitts.ROLES) - set(parts))
    if missing:
        raise CoreError(f"{name} lacks the parts {', '.join(missing)}")
    keepout = tech.number(name, "keepout", keepout)
    if keepout < KEEPOUT - 1e-9:
        raise CoreError(f"{name} keepout {keepout:g} um is under the {KEEPOUT:g} um keep-out around the spiral")
    spiral, pair, tank, tail = (parts[role] for role in ("spiral", "pair", "tank", "tail"))
    if tank.params.get("arrangement") != "sides":
        raise CoreError(f"{name} needs its tank {tank.name} in the sides arrangement, one block of C1 and C2 "
                        f"a side, not {tank.params.get('arrangement')!r}")
    cell = gdstk.Cell(name)
    pins = []

    def both(layer, box):
        _rect(cell, layer, box)
        _rect(cell, layer, mirror(box))

    def both_stack(box, low, high):
        stack(cell, box, low, high)
        stack(cell, mirror(box), low, high)

    # TANK at the origin, its centre line on the core's
    placed_tank = Placement(tank, (0.0, 0.0))
    plates = {}
    for group in ("c1", "c2"):
        for plate in ("top", "bottom"):
            plates[group, plate] = placed_tank.pin(f"{group}p_{plate}")
            _check_symmetric(tank.name, plates[group, plate], placed_tank.pin(f"{group}n_{plate}"))
    c1_top, c1_bottom = plates["c1", "top"], plates["c1", "bottom"]
    c2_top, c2_bottom = plates["c2", "top"], plates["c2", "bottom"]
    tank_vss = placed_tank.pin("vss")
    tank_box = placed_tank.bounds()

    # EMITTER STRAPS join each side's C1 bottom and C2 top over their inner tabs
    strap = (c1_bottom[2] - STRAP, c2_top[1], c1_bottom[2], c1_bottom[3])
    both(tech.METAL5, strap)
    both(tech.TOPMETAL1, strap)
    for box in (strap, mirror(strap)):
        _vias(cell, tech.TOPVIA1, box)

    # BASE BARS from the C1 top tab towards the centre, where the spiral lead and the pair's base join
    base_y = (c1_top[3] - BASE_OVERLAP, c1_top[3] - BASE_OVERLAP + BASE_BAR)

    # PAIR, turned over so that its bases and emitters face the spiral
    pair_params = pair.params
    centre = pair_params["centre_x"]
    pins_top = max(pin.box[3] for pin in pair.pins if pin.name in ("b1", "e1"))
    pin_end = base_y[0] - RISE
    placed_pair = Placement(pair, (_g(-centre), _g(pin_end + pins_top)), flipped=True)
    base = placed_pair.pin("b1")
    emitter = placed_pair.pin("e1")
    collector = placed_pair.pin("c1")
    _check_symmetric(pair.name, base, placed_pair.pin("b2"))
    _check_symmetric(pair.name, emitter, placed_pair.pin("e2"))
    _check_symmetric(pair.name, collector, placed_pair.pin("c2"))
    pair_box = placed_pair.bounds()
    if pair_box[0] < strap[2] + tech.RULES["TM1.b"]:
        raise CoreError(f"{name}: the pair ({pair_box[0]:g} um) does not fit between the emitter straps "
                        f"({strap[2]:g} um); widen the tank's separation")

    # Emitter: up from the pin, along a Metal3 run to the strap, then Via3 and Via4 onto the strap's Metal5.
    run = (pin_end + 0.5, pin_end + 0.5 + RUN)
    both(tech.METAL3, (emitter[0], emitter[3] - 0.1, emitter[2], run[1]))
    both(tech.METAL3, (strap[0], run[0], emitter[2], run[1]))
    both_stack((strap[0], run[0], strap[2], run[1]), tech.METAL3, tech.METAL5)

    # Base: up on Metal2 past the emitter run, a stack to TopMetal1 and a riser to the base bar's foot.
    # The riser and its branch to the lead carry only the base current and are drawn narrow, because
    # every square micron of TopMetal1 on the base adds to its capacitance to the substrate.
    middle = (base[0] + base[2]) / 2
    pad = (_g(middle - PAD / 2), _g(run[1] + 0.5), _g(middle + PAD / 2), _g(run[1] + 0.5 + PAD))
    both(tech.METAL2, (base[0], base[3] - 0.1, base[2], pad[1] + 0.1))
    both_stack(pad, tech.METAL2, tech.TOPMETAL1)
    branch = (base_y[0], _g(base_y[0] + PAD))
    both(tech.TOPMETAL1, (pad[0], pad[1], pad[2], branch[1]))

    # Collectors: a Metal2 bar under both, stacked to TopMetal2 on the centre line.
    collector_n = mirror(collector)
    bar = (collector[0], collector[1] - VCC_WIDTH, collector_n[2], collector[1] + 0.1)
    _rect(cell, tech.METAL2, bar)
    vcc_stack = (-VCC_WIDTH / 2, bar[1], VCC_WIDTH / 2, bar[1] + VCC_WIDTH)
    stack(cell, vcc_stack, tech.METAL2, tech.TOPMETAL2)

    # vss of the pair: Metal2 links from its ring's lower edge down to the tank's vss bar.
    ring = pair_params["ring"]
    ring_edge = placed_pair.box((ring["outer"][0], ring["inner"][3], ring["outer"][2], ring["outer"][3]))
    link = (-LINK_X - LINK, tank_vss[1], -LINK_X, ring_edge[3])
    if link[2] > bar[0] - tech.RULES["Mn.e"] or link[0] < strap[2]:
        raise CoreError(f"{name}: no room for the pair's vss links between the straps and the collectors")
    both(tech.METAL2, link)
    for box in (link, mirror(link)):
        _strip_vias(cell, (box[0], ring_edge[1], box[2], ring_edge[3]))
    both_stack((link[0], tank_vss[1], link[2], tank_vss[3]), tech.METAL2, tech.METAL5)

    # TAIL below the tank, centred on its array
    tail_middle = tail.params.get("middle", [None])[0]
    (tx0, ty0), (tx1, ty1) = tail.cell.bounding_box()
    if tail_middle is None:
        tail_middle = (tx0 + tx1) / 2
    placed_tail = Placement(tail, (_g(-tail_middle), _g(tank_box[1] - TAIL_GAP - ty1)))
    tail_box = placed_tail.bounds()
    channel_y = _g(tail_box[3] + (TAIL_GAP - CHANNEL) / 2)

    # RING around pair, tank and tail
    inner = (_g(min(tank_box[0], tail_box[0]) - RING_MARGIN), _g(tail_box[1] - RING_MARGIN),
             _g(max(tank_box[2], tail_box[2]) + RING_MARGIN),
             _g(max(tank_box[3] + RING_MARGIN, base_y[1] + BAR_MARGIN)))
    inner = (min(inner[0], -inner[2]), inner[1], max(inner[2], -inner[0]), inner[3])
    tank_ring = guard_ring(f"{name}_ring", inner, kind="ptap", net="vss", width=ring_width, kit=kit)
    width = tank_ring.params["width"]
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)

    # vss of the tank: C2 bottoms and dummy rows joined at their outer tabs and stacked onto the ring
    dummy_bottom = tank_box[1]
    tie = (outer[0], dummy_bottom, c2_bottom[0] + (c2_bottom[2] - c2_bottom[0]) / 2, c2_bottom[3])
    both(tech.METAL5, tie)
    both_stack((outer[0], dummy_bottom, inner[0], c2_bottom[3]), tech.METAL1, tech.METAL5)

    # SPIRAL above the tank ring, its own ring the keep-out away from every other metal
    (sx0, sy0), (sx1, sy1) = spiral.cell.bounding_box()
    if abs(sx0 + sx1) > 1e-6:
        raise CoreError(f"{spiral.name} is not centred on its own origin")
    placed_spiral = Placement(spiral, (0.0, _g(outer[3] + keepout - sy0)))
    spiral_box = placed_spiral.bounds()
    lead_a = placed_spiral.pin("LA", tech.TOPMETAL1)
    _check_symmetric(spiral.name, lead_a, placed_spiral.pin("LB", tech.TOPMETAL1))
    lead_c = placed_spiral.pin("LC", tech.TOPMETAL2)
    leads = {"LA": (lead_a[0], base_y[0], lead_a[2], lead_a[3]),
             "LC": (lead_c[0], outer[3] + 1.0, lead_c[2], lead_c[3])}
    leads["LB"] = mirror(leads["LA"])
    both(tech.TOPMETAL1, leads["LA"])
    _rect(cell, tech.TOPMETAL2, leads["LC"])

    # Base bars, full width from the C1 top tab to the lead and narrow on to the riser
    both(tech.TOPMETAL1, (c1_top[0], base_y[0], lead_a[2], base_y[1]))
    both(tech.TOPMETAL1, (lead_a[2], branch[0], pad[2], branch[1]))

    # The spiral's ring joins the tank ring on Metal1 at its two lower corners, far from the leads.
    spiral_ring = placed_spiral.box(spiral.params["ring"]["outer"])
    leads["vss_left"] = (spiral_ring[0], inner[3], spiral_ring[0] + VSS_LEAD, spiral_ring[1] + 0.3)
    leads["vss_right"] = mirror(leads["vss_left"])
    both(tech.METAL1, leads["vss_left"])
    both(tech.METAL1, (spiral_ring[0], inner[3], outer[0] + 0.1, outer[3]))

    # vcc: a TopMetal2 line down the centre line, out under the ring's lower edge
    _rect(cell, tech.TOPMETAL2, (vcc_stack[0], outer[1] - PIN - 1.0, vcc_stack[2], vcc_stack[3]))

    # TAIL OUTPUTS to the emitter straps and its input out under the ring
    tail_in = placed_tail.pin("in")
    tail_outputs = (placed_tail.pin("out1"), placed_tail.pin("out2"))
    spans = [(min(output[0], target[0]), max(output[2], target[2]))
             for output, target in zip(tail_outputs, (strap, mirror(strap)))]
    # Outputs that leave on their own sides share one lane height; a tail whose outputs leave on
    # one side gets a lane each, so that the two emitter runs do not touch.
    shared = spans[0][1] + LANE_SPACE <= spans[1][0]
    for number, (output, target) in enumerate(zip(tail_outputs, (strap, mirror(strap)))):
        lane = channel_y if shared else _g(channel_y + (number - 0.5) * (CHANNEL + LANE_SPACE))
        x0, x1 = spans[number]
        _rect(cell, tech.METAL3, (output[0], output[1], output[2], lane + CHANNEL))
        stack(cell, (output[0], lane, output[2], lane + CHANNEL), tech.METAL3, tech.METAL4)
        _rect(cell, tech.METAL4, (x0, lane, x1, lane + CHANNEL))
        stack(cell, (target[0], lane, target[2], lane + CHANNEL), tech.METAL3, tech.METAL4)
        _rect(cell, tech.METAL3, (target[0], lane, target[2], target[1] + STRAP))
        stack(cell, (target[0], target[1], target[2], target[1] + STRAP), tech.METAL3, tech.METAL5)
    tail_pin = (tail_in[0], outer[1] - PIN - 1.0, tail_in[2], outer[1] - 1.0)
    _rect(cell, tech.METAL3, (tail_in[0], tail_pin[1], tail_in[2], tail_in[3]))

    # vss of the tail: its ring strapped to the tank ring on Metal2 near its foot, clear of the output pins
    tail_ring = tail.params["ring"]
    tail_outer = placed_tail.box(tail_ring["outer"])
    tail_inner = placed_tail.box(tail_ring["inner"])
    band = (_g(tail_outer[1] + LINK), _g(tail_outer[1] + 2 * LINK))
    for ring_strip, tail_strip in (((outer[0], inner[0]), (tail_outer[0], tail_inner[0])),
                                   ((inner[2], outer[2]), (tail_inner[2], tail_outer[2]))):
        _rect(cell, tech.METAL2, (min(ring_strip[0], tail_strip[0]), band[0],
                                  max(ring_strip[1], tail_strip[1]), band[1]))
        _vias(cell, tech.VIA1, (ring_strip[0], band[0], ring_strip[1], band[1]))
        _strip_vias(cell, (tail_strip[0], band[0], tail_strip[1], band[1]))

    # PARTS
    for placement in (placed_spiral, placed_pair, placed_tank, placed_tail):
        cell.add(placement.reference())
    cell.add(gdstk.Reference(tank_ring.cell))

    # PINS
    def add_pin(net, layer, box):
        found = Pin(net, layer, tuple(_g(v) for v in box))
        label_pin(cell, found, *TEXTS[layer])
        pins.append(found)

    above = outer[3] + 1.0
    add_pin("outp", tech.TOPMETAL1, (lead_a[0], above, lead_a[0] + PIN, above + PIN))
    add_pin("outn", tech.TOPMETAL1, mirror((lead_a[0], above, lead_a[0] + PIN, above + PIN)))
    add_pin("vbias", tech.TOPMETAL2, (lead_c[0], above, lead_c[0] + PIN, above + PIN))
    add_pin("vcc", tech.TOPMETAL2, (-PIN / 2, outer[1] - PIN - 1.0, PIN / 2, outer[1] - 1.0))
    add_pin("tail", tech.METAL3, tail_pin)
    add_pin("vss", tech.METAL1, (outer[0], outer[1], outer[0] + width, outer[1] + width))
    pins.sort(key=lambda found: colpitts.PORTS.index(found.name))

    cells = {role: parts[role].name for role in colpitts.ROLES}
    netlist = colpitts.assemble(cells, {view.name: view.netlist for view in parts.values()})
    placements = {role: {"cell": placement.view.name, "origin": list(placement.origin), "flipped": placement.flipped,
                         "box": list(placement.bounds())}
                  for role, placement in (("spiral", placed_spiral), ("pair", placed_pair), ("tank", placed_tank),
                                          ("tail", placed_tail))}
    params = {"keepout": keepout, "parts": cells, "placements": placements,
              "ring": tank_ring.rings[0].record(), "spiral_box": list(spiral_box),
              "emitter_straps": [list(strap), list(mirror(strap))], "base_bar": list(base_y),
              "leads": {lead: list(box) for lead, box in leads.items()}}
    rings = [Ring("tank", "vss", "ptap", tank_ring.rings[0].inner, tank_ring.rings[0].outer)]
    return View(name, cell, netlist, list(colpitts.PORTS), pins=pins, rings=rings, params=params, kit=kit)


def _strip_vias(cell, box):
    """One row of Via1 along a tie ring's narrow Metal1 strip: the endcap rule along it, the side rule across."""
    size, space, endcap = VIAS[tech.VIA1]
    x0, y0, x1, y1 = box
    vertical = y1 - y0 > x1 - x0
    low, high = (y0, y1) if vertical else (x0, x1)
    across = (x0 + x1) / 2 if vertical else (y0 + y1) / 2
    count = int((high - low - 2 * endcap + space) // (size + space) + 1e-9)
    if count < 1:
        raise CoreError(f"no room for a Via1 along {box}")
    start = low + (high - low - count * size - (count - 1) * space) / 2
    for k in range(count):
        along = _g(start + k * (size + space))
        side = _g(across - size / 2)
        corner = (side, along) if vertical else (along, side)
        cell.add(gdstk.rectangle(corner, (corner[0] + size, corner[1] + size),
                                 layer=tech.VIA1[0], datatype=tech.VIA1[1]))

