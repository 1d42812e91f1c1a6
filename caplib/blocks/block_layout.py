"""Layout of the whole oscillator: the core, and its bias, amplitude loop and enable in rows inside their own ring."""

import re
from dataclasses import dataclass, field

import gdstk

from caplib import tech
from caplib.blocks import colpitts
from caplib.blocks import tiles as t
from caplib.primitives.guard_ring import guard_ring
from caplib.view import Pin, View, label_pin

# FLOOR PLAN, um in the core's frame (the core's axis at x = 0, the tank ring's inner bottom near y = -51.5)
REGION_X = 205.0        # the bias region's ring, clear of the spiral's keep-out (spiral to x = 168.33)
REGION_BOTTOM = -72.0
ROW_GAP = 1.5           # tile to tile in a row
ROW_WIDTH = 330.0
ROW_FIRST = -46.0       # bottom of the lowest row
CHANNEL_MARGIN = 0.8    # row top to the first track, last track to the next row
TRACK = 0.36
WIDE = 1.0              # supply and tail tracks and trunks
SPACE = 0.44
TRUNK_MARGIN = 3.0      # last trunk to the rows
RING_WIDTH = 1.0
RING_MARGIN = 2.5

WIDE_NETS = ("vdd", "vss", "tail")

# TAPS from the core's leads to the detector's row, each on Metal5 below the spiral's keep-out (y 79.1)
TAP_OUTP = (73.8, 74.5)
TAP_SHIELD = (74.75, 75.15)
TAP_OUTN = (75.4, 76.1)
TAP_VBIAS = (77.0, 77.8)
OUTP_LEAD = (-20.28, -14.28)
OUTN_LEAD = (14.28, 20.28)
VBIAS_LEAD = (28.38, 34.38)
LEAD_PIN = (80.1, 82.1)
VBIAS_TM1 = (77.74, 82.1)       # TopMetal1 under the vbias lead, TM1.b above the outn base bar (y 76.1)
KEEPOUT_Y = 79.1

# TAIL AND VSS to the core
TAIL_PIN = (40.22, 41.22, -56.51)
TAIL_Y = (-65.0, -64.0)
VSS_STRAP = (-53.21, -51.81)    # Metal2 over the tank ring's bottom side (y -53.51 to -51.51)
VSS_VIAS_X = (60.0, 88.6)
VCC_PIN = (-1.0, -56.51, 1.0, -54.51)
VSS_PIN = (-90.88, -53.51, -88.88, -51.51)

# R18: detector (P on outp, N on outn) and replica (R) followers, common centroid in one row
DETECTOR_PATTERN = "RRPRRNRRPRRNNRRPRRNRRPRR"
PTAT_PATTERN = "SLLSSLLS"

PREFIX = {"XE": "e", "XB": "b", "XD": "d", "XA": "a"}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
VALUE = re.compile(r"^([-+0-9.eE]+)([fpnumk]?)$")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "k": 1e6, "p": 1e-6, "f": 1e-9}


class BlockLayoutError(ValueError):
    """The block cannot be drawn from the parts and the schematic."""


@dataclass
class Device:
    name: str           # flat, such as XB.XMP1
    kind: str           # nmos, pmos, npn, cap or a string's cell name
    nets: dict
    params: dict = field(default_factory=dict)


# SCHEMATIC
def _um(text):
    match = VALUE.match(text)
    if not match:
        raise BlockLayoutError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _subckts(text):
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def devices(text, strings):
    """The block's devices but the core's, with flat net names: parts' inner nets get the part's prefix."""
    cells = _subckts(text)
    if colpitts.BLOCK not in cells:
        raise BlockLayoutError(f"the schematic holds no {colpitts.BLOCK}")
    found = []
    for words in cells[colpitts.BLOCK][1]:
        instance, *nets, part = words
        if part == colpitts.CORE:
            continue
        if instance not in PREFIX or part not in cells:
            raise BlockLayoutError(f"{colpitts.BLOCK} holds {instance} of {part}, which the layout does not know")
        ports, lines = cells[part]
        mapping = dict(zip(ports, nets))
        rename = lambda net: mapping.get(net, f"{PREFIX[instance]}_{net}")
        for line in lines:
            name = f"{instance}.{line[0]}"
            params = dict(word.split("=", 1) for word in line if "=" in word)
            plain = [word for word in line[1:] if "=" not in word]
            model = plain[-1]
            if model in MOS:
                nets_ = dict(zip("dgsb", map(rename, plain[:4])))
                found.append(Device(name, MOS[model], nets_, params))
            elif model == "npn13G2":
                nets_ = dict(zip("cbes", map(rename, plain[:4])))
                found.append(Device(name, "npn", nets_, params))
            elif model == "cap_cmim":
                found.append(Device(name, "cap", {"top": rename(plain[0]), "bottom": rename(plain[1])}, params))
            elif model in strings:
                nets_ = dict(zip(strings[model].ports, map(rename, plain[:3])))
                found.append(Device(name, model, nets_, params))
            else:
                raise BlockLayoutError(f"{name}: no tile for {model}")
    return found


def tile_of(device, strings):
    """The tiles of one device: one for a MOS or a string, one a unit for an npn13G2 with m."""
    label = device.name.replace(".", "_")
    params = device.params
    if device.kind in ("nmos", "pmos"):
        return [t.mos_tile(f"colpitts_bias_{label}", device.kind, _um(params["w"]), _um(params["l"]),
                           int(params.get("ng", 1)), int(params.get("m", 1)), device.nets, [device.name])]
    if device.kind == "npn":
        count = int(params.get("m", 1))
        return [t.npn_tile(f"colpitts_bias_{label}_{k}", int(params["Nx"]), device.nets, [device.name])
                for k in range(count)]
    if device.kind == "cap":
        side = _um(params["w"])
        if abs(side - _um(params["l"])) > 1e-9:
            raise BlockLayoutError(f"{device.name}: only square cap_cmim units are tiled")
        return [t.cap_tile(f"colpitts_bias_{label}", side, int(params.get("m", 1)), device.nets,
                           devices=[device.name])]
    view = strings[device.kind]
    tile = t.view_tile(f"colpitts_bias_{label}", view, [device.name])
    for riser in tile.risers:
        riser.net = device.nets[riser.net]
    return [tile]


# ROWS
def _ordered(pattern, letters):
    """Tiles of matched devices in a pattern's order; letters maps a letter to its tiles, taken in turn."""
    queues = {letter: list(items) for letter, items in letters.items()}
    order = []
    for letter in pattern:
        if not queues.get(letter):
            raise BlockLayoutError(f"pattern {pattern} asks for more {letter} than there are")
        order.append(queues[letter].pop(0))
    if any(queues.values()):
        raise BlockLayoutError(f"pattern {pattern} leaves tiles unplaced")
    return order


def _pack(tiles, width=ROW_WIDTH):
    rows, row, used = [], [], 0.0
    for tile in tiles:
        if row and used + ROW_GAP + tile.width > width:
            rows.append(row)
            row, used = [], 0.0
        used += (ROW_GAP if row else 0.0) + tile.width
        row.append(tile)
    if row:
        rows.append(row)
    return rows


def floor_plan(by_device):
    """Rows below the detector's row, the detector's row, and the rows above it, each a list of tiles."""
    def take(names):
        found = []
        for name in names:
            found.extend(by_device.pop(name))
        return found

    detector = _ordered(DETECTOR_PATTERN, {
        "P": take([f"XD.XQP{k}" for k in range(1, 5)]),
        "N": take([f"XD.XQN{k}" for k in range(1, 5)]),
        "R": take([f"XD.XQR{k}" for k in range(1, 17)])})
    ptat = _ordered(PTAT_PATTERN, {
        "S": take([f"XB.XQS{k}" for k in range(1, 5)]),
        "L": take([f"XB.XQL{k}" for k in range(1, 5)])})

    kinds = {}
    for name, items in by_device.items():
        for tile in items:
            kinds.setdefault(_kind_of(tile), []).append(tile)
    below = (_pack(ptat + kinds.pop("npn", []))
             + _pack(kinds.pop("nmos", []))
             + _pack(sorted(kinds.pop("pmos", []), key=lambda tile: tile.height)))
    above = (_pack(sorted(kinds.pop("string", []), key=lambda tile: tile.height))
             + _pack(sorted(kinds.pop("cap", []), key=lambda tile: tile.height)))
    if kinds:
        raise BlockLayoutError(f"tiles of kind {', '.join(kinds)} have no rows")
    return below, [detector], above


def _kind_of(tile):
    return tile.kind


# ROUTING
@dataclass
class Track:
    net: str
    y0: float
    y1: float
    layer: tuple = tech.METAL3
    xs: list = field(default_factory=list)      # riser x centres on it


def _width(net):
    return WIDE if net in WIDE_NETS else TRACK


def _stack(cell, box, low, high):
    metals = [tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
    cuts = [tech.VIA2, tech.VIA3, tech.VIA4]
    first, last = metals.index(low), metals.index(high)
    for metal in metals[first:last + 1]:
        t.rect(cell, metal, box)
    for cut in cuts[first:last]:
        t.vias(cell, cut, box, inset_x=0.05, inset_y=0.05)


def colpitts_block(name, parts, design, keepout=30.0, kit=tech.KIT):
    """The oscillator block: the core as built, and the bias, loop and enable as device tiles in routed rows."""
    tech.require_kit(kit)
    if name != colpitts.BLOCK:
        raise BlockLayoutError(f"the block's cell is {colpitts.BLOCK}, not {name!r}")
    core = parts.get(colpitts.CORE)
    if core is None:
        raise BlockLayoutError(f"the block needs the cell {colpitts.CORE}, built before it")
    text = colpitts.block_netlist_from(design, {name: view.netlist for name, view in parts.items()})
    strings = {name: view for name, view in parts.items() if name in _string_names(text, parts)}
    found = devices(text, strings)

    by_device = {}
    for device in found:
        tiles = tile_of(device, strings)
        for tile in tiles:
            tile.kind = "string" if device.kind in strings else device.kind
        by_device[device.name] = tiles
    below, detector, above = floor_plan(by_device)

    cell = gdstk.Cell(colpitts.BLOCK)
    cell.add(gdstk.Reference(core.cell))
    nets_all = sorted({riser.net for rows in (below, detector, above) for row in rows for tile in row
                       for riser in tile.risers} | {"outp", "outn", "vbias", "tail", "vss", "vdd", "en"})
    tap_nets = {"outp", "outn"}
    trunk_nets = [net for net in nets_all if net not in tap_nets]

    # TRUNK POSITIONS
    x = REGION_X + RING_WIDTH + RING_MARGIN
    trunk_x = {}
    for net in trunk_nets:
        trunk_x[net] = t.g(x)
        x += _width(net) + SPACE
    rows_x = t.g(x + TRUNK_MARGIN)

    # ROWS AND CHANNELS, bottom up
    channels = []       # (tracks, row tiles with origins)
    y = ROW_FIRST
    detector_bottom = None

    def place_row(row, y, fixed=None):
        height = max(tile.height for tile in row)
        placed = []
        x = rows_x
        for tile in row:
            cell.add(gdstk.Reference(tile.cell, (t.g(x), t.g(y))))
            placed.append((tile, t.g(x), t.g(y)))
            x += tile.width + ROW_GAP
        top = t.g(y + height)
        nets = []
        for tile, _, _ in placed:
            for riser in tile.risers:
                if riser.net not in nets:
                    nets.append(riser.net)
        tracks = []
        level = top + CHANNEL_MARGIN
        for net in (fixed or {}):
            low, high, layer = fixed[net]
            tracks.append(Track(net, low, high, layer))
            level = max(level, high + SPACE)
        for net in nets:
            if fixed and net in fixed:
                continue
            tracks.append(Track(net, t.g(level), t.g(level + _width(net))))
            level += _width(net) + SPACE
        channels.append((tracks, placed, top))
        return t.g(level - SPACE + CHANNEL_MARGIN)

    for row in below:
        y = place_row(row, y)
    det_height = max(tile.height for tile in detector[0])
    detector_bottom = t.g(TAP_OUTP[0] - CHANNEL_MARGIN - det_height)
    if y > detector_bottom:
        raise BlockLayoutError(f"the rows below the detector reach y {y:.1f}, over its row's bottom "
                               f"{detector_bottom:.1f}")
    fixed = {"outp": (*TAP_OUTP, tech.METAL5), "outn": (*TAP_OUTN, tech.METAL5),
             "vbias": (*TAP_VBIAS, tech.METAL5)}
    y = place_row(detector[0], detector_bottom, fixed)
    for row in above:
        y = place_row(row, y)
    region_top = y

    # RISERS UP TO THEIR TRACKS, TRACKS OUT TO THE TRUNKS
    spans = {net: [] for net in trunk_nets}
    right_end = rows_x
    for tracks, placed, top in channels:
        by_net = {track.net: track for track in tracks}
        for tile, ox, oy in placed:
            right_end = max(right_end, ox + tile.width)
            for riser in tile.risers:
                track = by_net[riser.net]
                x0, x1 = ox + riser.x0, ox + riser.x1
                t.rect(cell, tech.METAL2, (x0, oy + tile.height, x1, track.y1))
                box = (x0, track.y0, x1, track.y1)
                if track.layer == tech.METAL3:
                    t.vias(cell, tech.VIA2, box, inset_x=0.085, inset_y=0.0 if track.y1 - track.y0 < 0.5 else 0.05)
                else:
                    _stack(cell, box, tech.METAL2, track.layer)
                track.xs.append((x0, x1))
        for track in tracks:
            x_end = max(x1 for _, x1 in track.xs) + 0.3
            if track.net in trunk_x:
                x_start = trunk_x[track.net]
                spans[track.net].append((track.y0, track.y1))
            else:
                x_start = min(x0 for x0, _ in track.xs) - 0.3
            if track.layer == tech.METAL3:
                t.rect(cell, tech.METAL3, (x_start, track.y0, x_end, track.y1))
                if track.net in trunk_x:
                    tx = trunk_x[track.net]
                    t.vias(cell, tech.VIA3, (tx, track.y0, tx + _width(track.net), track.y1),
                           inset_x=0.05, inset_y=0.0 if track.y1 - track.y0 < 0.5 else 0.05)

    # TAPS FROM THE CORE'S LEADS, on Metal5 to the detector's row
    tap_end = {net: max(x1 for x0, x1 in next(tr for tr in channels[len(below)][0] if tr.net == net).xs) + 0.3
               for net in ("outp", "outn", "vbias")}
    _tap(cell, "outp", OUTP_LEAD, TAP_OUTP, tap_end["outp"])
    _tap(cell, "outn", OUTN_LEAD, TAP_OUTN, tap_end["outn"])
    _vbias(cell, tap_end["vbias"])
    spans["vbias"].append(TAP_VBIAS)
    t.vias(cell, tech.VIA4, (trunk_x["vbias"], TAP_VBIAS[0], trunk_x["vbias"] + TRACK, TAP_VBIAS[1]),
           inset_x=0.085, inset_y=0.05)
    # vss shield between the taps, tied at the vss trunk
    shield_end = tap_end["outn"]
    t.rect(cell, tech.METAL5, (OUTP_LEAD[1] + 2.0, TAP_SHIELD[0], shield_end, TAP_SHIELD[1]))
    t.vias(cell, tech.VIA4, (trunk_x["vss"], TAP_SHIELD[0], trunk_x["vss"] + WIDE, TAP_SHIELD[1]),
           inset_x=0.05, inset_y=0.1)
    spans["vss"].append(TAP_SHIELD)

    # TAIL from the core's pin, on Metal3 below the core
    tx0, tx1, ty = TAIL_PIN
    t.rect(cell, tech.METAL3, (tx0, TAIL_Y[0], tx1, ty + 0.5))
    t.rect(cell, tech.METAL3, (tx0, TAIL_Y[0], trunk_x["tail"] + WIDE, TAIL_Y[1]))
    t.vias(cell, tech.VIA3, (trunk_x["tail"], TAIL_Y[0], trunk_x["tail"] + WIDE, TAIL_Y[1]))
    spans["tail"].append(TAIL_Y)

    # VSS from the tank ring's bottom side, on Metal2
    strap = (VSS_VIAS_X[0], VSS_STRAP[0], trunk_x["vss"] + WIDE, VSS_STRAP[1])
    t.rect(cell, tech.METAL2, strap)
    t.vias(cell, tech.VIA1, (VSS_VIAS_X[0], VSS_STRAP[0], VSS_VIAS_X[1], VSS_STRAP[1]))
    _stack(cell, (trunk_x["vss"], VSS_STRAP[0], trunk_x["vss"] + WIDE, VSS_STRAP[1]), tech.METAL2, tech.METAL4)
    spans["vss"].append(VSS_STRAP)

    # PINS of vdd and en at their trunks' feet
    pins = []
    foot = REGION_BOTTOM + RING_WIDTH + RING_MARGIN
    for net in ("vdd", "en"):
        spans[net].append((foot, foot + 2.0))
        pin = Pin(net, tech.METAL4, (trunk_x[net], foot, trunk_x[net] + _width(net), foot + 2.0))
        label_pin(cell, pin, tech.METAL4_TEXT, tech.METAL4_PIN)
        pins.append(pin)

    # TRUNKS on Metal4
    for net, extent in spans.items():
        if not extent:
            continue
        low = min(y0 for y0, _ in extent)
        high = max(y1 for _, y1 in extent)
        # a trunk that only lands one track keeps M4.d's least area
        if high - low < 1.0:
            middle = (low + high) / 2
            low, high = t.g(middle - 0.5), t.g(middle + 0.5)
        t.rect(cell, tech.METAL4, (trunk_x[net], low, trunk_x[net] + _width(net), high))

    # RING of the bias region, tied to the vss strap
    box = (REGION_X + RING_WIDTH, REGION_BOTTOM + RING_WIDTH, t.g(right_end + RING_MARGIN), t.g(region_top + RING_MARGIN))
    ring = guard_ring("colpitts_bias_ring", box, kind="ptap", width=RING_WIDTH, net="vss", kit=kit)
    cell.add(gdstk.Reference(ring.cell))
    t.vias(cell, tech.VIA1, (REGION_X, VSS_STRAP[0], REGION_X + RING_WIDTH, VSS_STRAP[1]))

    # PINS on the core's leads and ring, labelled in the top cell
    for net, layer, box in (("outp", tech.TOPMETAL1, (-20.275, 80.1, -18.275, 82.1)),
                            ("outn", tech.TOPMETAL1, (18.275, 80.1, 20.275, 82.1)),
                            ("vcc", tech.TOPMETAL2, VCC_PIN), ("vss", tech.METAL1, VSS_PIN)):
        pin = Pin(net, layer, box)
        texts = {tech.TOPMETAL1: (tech.TOPMETAL1_TEXT, tech.TOPMETAL1_PIN),
                 tech.TOPMETAL2: (tech.TOPMETAL2_TEXT, tech.TOPMETAL2_PIN),
                 tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN)}[layer]
        label_pin(cell, pin, *texts)
        pins.append(pin)

    params = {"rows": [[tile.name for tile, _, _ in placed] for _, placed, _ in channels],
              "trunks": trunk_x, "region": [REGION_X, REGION_BOTTOM, box[2] + RING_WIDTH, box[3] + RING_WIDTH],
              "ring": ring.rings[0].record(), "keepout": keepout}
    return View(colpitts.BLOCK, cell, text, list(colpitts.BLOCK_PORTS), pins=pins, rings=ring.rings + core.rings,
                params=params, kit=kit)


def _string_names(text, parts):
    used = set()
    for ports, lines in _subckts(text).values():
        for words in lines:
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in parts:
                used.add(plain[-1])
    return used


def _tap(cell, net, lead, band, end):
    """TopVia1 from the lead down to Metal5 and the tap to the row."""
    x0, x1 = lead
    pad = (x0 + 0.5, band[0], x1 - 0.5, band[1])
    t.rect(cell, tech.METAL5, pad)
    t.vias(cell, tech.TOPVIA1, pad, inset_x=tech.RULES["TV1.d"], inset_y=tech.RULES["TV1.c"],
           size=tech.RULES["TV1.a"], pitch=tech.RULES["TV1.a"] + tech.RULES["TV1.b"])
    t.rect(cell, tech.METAL5, (x0 + 0.5, band[0], end, band[1]))


def _vbias(cell, end):
    """TopVia2 from the spiral's centre-tap lead to TopMetal1, TopVia1 to Metal5, and the line to the row."""
    x0, x1 = VBIAS_LEAD
    t.rect(cell, tech.TOPMETAL1, (x0, VBIAS_TM1[0], x1, VBIAS_TM1[1]))
    pin = (x0, LEAD_PIN[0], x1, LEAD_PIN[1])
    t.vias(cell, tech.TOPVIA2, pin, inset_x=1.0, inset_y=0.5, size=tech.RULES["TV2.a"],
           pitch=tech.RULES["TV2.a"] + tech.RULES["TV2.b"])
    band = (TAP_VBIAS[0], KEEPOUT_Y)
    t.rect(cell, tech.METAL5, (x0, band[0], x1, band[1]))
    t.vias(cell, tech.TOPVIA1, (x0, VBIAS_TM1[0], x1, band[1]), inset_x=tech.RULES["TV1.d"],
           inset_y=tech.RULES["TV1.d"], size=tech.RULES["TV1.a"], pitch=tech.RULES["TV1.a"] + tech.RULES["TV1.b"])
    t.rect(cell, tech.METAL5, (x0, TAP_VBIAS[0], end, TAP_VBIAS[1]))
