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
REGION_CLEARANCE = 5.0  # the bias region's ring past the spiral's keep-out
REGION_BOTTOM = -72.0
ROW_GAP = 1.5           # tile to tile in a row
ROW_WIDTH = 360.0
ROW_FIRST = -46.0       # bottom of the lowest row
CHANNEL_MARGIN = 0.8    # row top to the first track, last track to the next row
TRACK = 0.36
SPACE = 1.2
TRUNK_MARGIN = 3.0      # last trunk to the rows
RING_WIDTH = 1.0
RING_MARGIN = 2.5

# Tracks and trunks of the nets that carry current, or whose drop the loop would read as amplitude:
# 0.36 um of Metal3 is 0.24 Ohm a um, so a 600 um trunk to the detector's sinks alone would move the
# regulated swing by more than 10 mV.
NET_WIDTHS = {"vdd": 6.0, "vss": 6.0, "vbias": 4.0, "tail": 1.5, "det": 2.0, "d_replica": 2.0, "ref": 2.0}
# The followers draw tens of uA from their rails; narrow rails there keep their channels, and with them
# the taps' run along the detectors' channel, short.
FOLLOWER_WIDTHS = {"vdd": 1.0, "vss": 1.0, "vbias": TRACK}

# TAPS from the core's leads to the detector's row on Metal5, in um below the bottom of the core's outp
# pin (the top of the tank ring). A vss shield between them would load each with about 0.1 fF/um, so
# outp and outn are kept apart instead.
# outn takes the lower band, which runs under its own base bar, and outp the upper one, so that
# neither tap passes under the other side's bar.
TAP_OUTN = (6.5, 6.2)
TAP_OUTP = (3.2, 2.9)
TAP_VBIAS = (1.4, 1.1)
TAPS = ("outn", "outp")     # bottom up along the detectors' channel
TAP_WIDTH = 0.3
TAP_GAP = 2.0           # outp to outn along the detectors' channel
TAP_PAD = 0.7           # Metal5 under a lead, room for one TopVia1 with its enclosure
OUTN_DROP_X = 95.5      # the taps turn down to the followers' channel here, outside their ring
OUTP_DROP_X = 97.8

# FOLLOWERS: the detectors and replicas, in their own ring between the tank ring and the bias region
FOLLOWERS_X = 99.0      # the ring's outer left edge
FOLLOWER_HEADROOM = 4.0 # keep-out edge to the followers' channel top, under the core's vss lead (y 77.1)
FOLLOWER_RING_TOP = 0.3 # channel top to the ring's inner edge
VBIAS_PAD = 0.62        # the same under the vbias lead, up to the keep-out
# vbias leaves the taps once past the tank ring, down on Metal4 and across on Metal5 to its trunk
VBIAS_DROP_X = 91.6
VBIAS_DROP = 1.5        # Metal4 down beside the tank ring
VBIAS_BELOW = 3.0       # vbias runs across on Metal5 this far below the followers' ring
VBIAS_TM1 = 2.36        # TopMetal1 under the vbias lead reaches this far down, TM1.b above the outn base bar
KEEPOUT_BELOW = 1.0     # the spiral's keep-out starts this far below the pins

# TAIL AND VSS to the core
TAIL_DROP = 8.5         # the tail's Metal3 runs this far below the core's tail pin
VSS_INSET = 0.3         # Metal2 strap inside the tank ring's bottom side
VSS_VIAS = (60.0, 88.6)

@dataclass
class Anchors:
    """Where the core's leads and pins sit, from its pin list and the spiral's width."""
    outp_lead: tuple
    outn_lead: tuple
    vbias_lead: tuple
    lead_pin: tuple
    taps: dict          # net to (y0, y1) on Metal5
    keepout_y: float
    vbias_tm1: tuple
    tail: tuple         # pin's x0, x1, y0
    tail_y: tuple
    vss_strap: tuple
    pins: dict
    spiral_right: float

    @classmethod
    def of(cls, core, spiral):
        width = spiral.params["width"]
        found = [reference.bounding_box() for reference in core.cell.references if reference.cell is spiral.cell]
        if len(found) != 1:
            raise BlockLayoutError(f"the core places {len(found)} spirals {spiral.name}, one expected")
        pins = {pin.name: pin for pin in core.pins}
        box = {name: pin.box for name, pin in pins.items()}
        top = box["outp"][1]
        below = lambda pair: (t.g(top - pair[0]), t.g(top - pair[1]))
        tail = box["tail"]
        vss = box["vss"]
        return cls(outp_lead=(box["outp"][0], t.g(box["outp"][0] + width)),
                   outn_lead=(t.g(box["outn"][2] - width), box["outn"][2]),
                   vbias_lead=(box["vbias"][0], t.g(box["vbias"][0] + width)),
                   lead_pin=(top, box["outp"][3]),
                   taps={"outp": below(TAP_OUTP), "outn": below(TAP_OUTN), "vbias": below(TAP_VBIAS)},
                   keepout_y=t.g(top - KEEPOUT_BELOW), vbias_tm1=(t.g(top - VBIAS_TM1), box["vbias"][3]),
                   tail=(tail[0], tail[2], tail[1]), tail_y=(t.g(tail[1] - TAIL_DROP), t.g(tail[1] - TAIL_DROP + 1.0)),
                   vss_strap=(t.g(vss[1] + VSS_INSET), t.g(vss[3] - VSS_INSET)), pins=pins,
                   spiral_right=found[0][1][0])


# R18: detector (P on outp, N on outn) and replica (R) followers, common centroid in one row
# The detectors' row lies between two rows of replicas, which put the replicas' centroid on theirs in
# both directions and keep the taps to one row of eight.
DETECTOR_PATTERN = "PNNPPNNP"
REPLICA_ROW = "RRRRRRRR"
FOLLOWERS = ("XD.XQP", "XD.XQN", "XD.XQR")

# CLUSTERS of the bias region, in row order. The first row holds the PTAT pair and every device on
# nptat and pptat, so those two nets, the slowest to come up after en rises, stay inside one channel.
# Each string sits beside the devices on its far end: 1 MOhm into the enable's base charges 77 fF
# of a trunk in 77 ns.
PTAT_ROW = ["XB.XRE", "XB.XMDN", "XB.XMK", "XB.XMKS", "XB.XRK", "XB.XMP1", "XB.XMP2", "XB.XMPS", "XB.XMPT",
            "XB.XMC2", "XB.XMEP", "XD.XMP", "XA.XPT", "XA.XQP"]
CLUSTERS = [
    ["XD.XRD", "XD.XCH", "XD.XRR", "XD.XRF"],                               # detector sinks and reference
    ["XE.XR", "XE.XQ", "XE.XM"],                                            # enable
    ["XB.XRC", "XB.XQA", "XB.XQB", "XB.XRB", "XB.XCC", "XB.XQN",           # CTAT cell and mirror
     "XB.XMDC", "XB.XMDK", "XB.XMC1", "XB.XMC3", "XB.XMC4", "XB.XMEC", "XD.XMC", "XA.XQC"],
    ["XB.XMND", "XB.XMNR", "XB.XMNF", "XB.XQT", "XB.XMDT"],                 # vbias sinks
    ["XB.XMS", "XB.XRD", "XB.XMR", "XB.XCS", "XB.XMES"],                    # vbias reference
    ["XB.XMF", "XB.XRZ", "XB.XCZ", "XB.XMEG", "XB.XMP", "XB.XMDV"],         # vbias follower
    ["XA.XRFT", "XA.XQFT", "XA.XN1", "XA.XN2", "XA.XP1", "XA.XP2", "XA.XPR"],  # error amplifier
    ["XA.XRZ", "XA.XCI", "XA.XPO", "XA.XPS", "XA.XPE", "XA.XNE"],           # integrating node and drive
    ["XA.XQF", "XA.XCS", "XA.XNF"],                                         # clamp
    ["XB.XCO"],                                                             # vbias decoupling
]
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
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except (AttributeError, ValueError):
        raise BlockLayoutError(f"cannot read the size {text!r}") from None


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
    prefix = "colpitts_follower" if device.name.startswith(FOLLOWERS) else "colpitts_tile"
    wanted = {"nmos": ("w", "l"), "pmos": ("w", "l"), "npn": ("Nx",), "cap": ("w", "l")}.get(device.kind, ())
    missing = [key for key in wanted if key not in device.params]
    if missing:
        raise BlockLayoutError(f"{device.name} has no {', '.join(missing)}")
    params = device.params
    if device.kind in ("nmos", "pmos"):
        return [t.mos_tile(f"{prefix}_{label}", device.kind, _um(params["w"]), _um(params["l"]),
                           int(params.get("ng", 1)), int(params.get("m", 1)), device.nets, [device.name])]
    if device.kind == "npn":
        count = int(params.get("m", 1))
        return [t.npn_tile(f"{prefix}_{label}_{k}", int(params["Nx"]), device.nets, [device.name])
                for k in range(count)]
    if device.kind == "cap":
        side = _um(params["w"])
        if abs(side - _um(params["l"])) > 1e-9:
            raise BlockLayoutError(f"{device.name}: only square cap_cmim units are tiled")
        return [t.cap_tile(f"{prefix}_{label}", side, int(params.get("m", 1)), device.nets,
                           devices=[device.name])]
    view = strings[device.kind]
    tile = t.view_tile(f"{prefix}_{label}", view, [device.name])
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
    """The follower rows (replicas, detectors, replicas) and the bias region's rows, each a list of tiles.

    The bias region is packed cluster by cluster, so a string sits beside the devices on its high
    resistance end: 1 MOhm into the enable's base charges 77 fF of a trunk in 77 ns.
    """
    def take(names):
        found = []
        for name in names:
            if name not in by_device:
                raise BlockLayoutError(f"the floor plan places {name}, which the schematic does not hold "
                                       f"or which is placed twice")
            found.extend(by_device.pop(name))
        return found

    detector = _ordered(DETECTOR_PATTERN, {
        "P": take([f"XD.XQP{k}" for k in range(1, 5)]),
        "N": take([f"XD.XQN{k}" for k in range(1, 5)])})
    replicas = [_ordered(REPLICA_ROW, {"R": take([f"XD.XQR{k}" for k in range(first, first + 8)])})
                for first in (1, 9)]
    ptat = _ordered(PTAT_PATTERN, {
        "S": take([f"XB.XQS{k}" for k in range(1, 5)]),
        "L": take([f"XB.XQL{k}" for k in range(1, 5)])})

    clusters = [ptat + take(PTAT_ROW)] + [take(names) for names in CLUSTERS]
    if by_device:
        raise BlockLayoutError(f"the floor plan leaves {', '.join(sorted(by_device))} unplaced")
    rows = []
    for cluster in clusters:
        if rows and sum(tile.width for tile in rows[-1]) + ROW_GAP * len(rows[-1]) + \
                sum(tile.width for tile in cluster) + ROW_GAP * (len(cluster) - 1) <= ROW_WIDTH:
            rows[-1].extend(cluster)
        else:
            rows.extend(_pack(cluster))
    return [replicas[0], detector, replicas[1]], rows


# ROUTING
@dataclass
class Track:
    net: str
    y0: float
    y1: float
    layer: tuple = tech.METAL3
    xs: list = field(default_factory=list)      # riser x centres on it


def _width(net):
    return NET_WIDTHS.get(net, TRACK)


def _stack(cell, box, low, high):
    metals = [tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
    cuts = [tech.VIA2, tech.VIA3, tech.VIA4]
    first, last = metals.index(low), metals.index(high)
    x0, y0, x1, y1 = box
    for index, metal in enumerate(metals[first:last + 1]):
        inner = 0 < index < last - first
        # an inner pad under a narrow band keeps its metal's least area (Mn.d)
        grow = max(0.0, (0.15 / (x1 - x0) - (y1 - y0)) / 2) if inner else 0.0
        t.rect(cell, metal, (x0, y0 - grow, x1, y1 + grow))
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
    spiral = parts.get(colpitts.roles(design)["spiral"])
    at = Anchors.of(core, spiral)
    strings = {name: view for name, view in parts.items() if name in _string_names(text, parts)}
    found = devices(text, strings)

    by_device = {device.name: tile_of(device, strings) for device in found}
    detector, rows = floor_plan(by_device)

    cell = gdstk.Cell(colpitts.BLOCK)
    cell.add(gdstk.Reference(core.cell))
    # A net gets a trunk when it leaves its row's channel: it is on several rows or a port of the block.
    rows_of = {}
    for index, row in enumerate(detector + rows):
        for tile in row:
            for riser in tile.risers:
                rows_of.setdefault(riser.net, set()).add(index)
    external = {"vbias", "tail", "vss", "vdd", "en"}
    trunk_nets = sorted(net for net in set(rows_of) | external
                        if net not in TAPS and (net in external or len(rows_of[net]) > 1))

    # TRUNK POSITIONS, right of the spiral's keep-out
    region_x = t.g(at.spiral_right + keepout + REGION_CLEARANCE)
    x = region_x + RING_WIDTH + RING_MARGIN
    trunk_x = {}
    for net in trunk_nets:
        trunk_x[net] = t.g(x)
        x += _width(net) + SPACE
    rows_x = t.g(x + TRUNK_MARGIN)

    # ROWS AND CHANNELS, bottom up
    channels = []       # (tracks, row tiles with origins, row top)

    def plan_row(row, y, taps=(), reserve=0.0, widths=None):
        """The row's channel above it and the next row's bottom; the taps' nets get Metal5 bands first."""
        widths = widths or {}
        height = max(tile.height for tile in row)
        top = t.g(y + height)
        nets = []
        for tile in row:
            for riser in tile.risers:
                if riser.net not in nets:
                    nets.append(riser.net)
        tracks = []
        level = top + CHANNEL_MARGIN + reserve
        for net in taps:
            tracks.append(Track(net, t.g(level), t.g(level + TAP_WIDTH), tech.METAL5))
            level += TAP_WIDTH + TAP_GAP
        if taps:
            level += SPACE - TAP_GAP
        for net in nets:
            if net in taps:
                continue
            width = widths.get(net, _width(net))
            tracks.append(Track(net, t.g(level), t.g(level + width)))
            level += width + SPACE
        return tracks, top, t.g(level - SPACE + CHANNEL_MARGIN)

    def place_row(row, x, y, taps=(), reserve=0.0, widths=None):
        tracks, top, following = plan_row(row, y, taps, reserve, widths)
        placed = []
        for tile in row:
            # Tiles hang from the row's top, so that every riser up to the channel is short.
            oy = t.g(top - tile.height)
            cell.add(gdstk.Reference(tile.cell, (t.g(x), oy)))
            placed.append((tile, t.g(x), oy))
            x += tile.width + ROW_GAP
        channels.append((tracks, placed, top))
        return following

    # FOLLOWERS beside the tank ring, under the keep-out's edge, in a ring of their own
    lower, middle, upper = detector
    # The lower replicas' row and channel take as much height as the detectors', whose channel holds the
    # taps, so that the replicas' centroid stays on the detectors' in y.
    narrow = FOLLOWER_WIDTHS
    natural = plan_row(lower, 0.0, widths=narrow)[2], plan_row(middle, 0.0, TAPS, widths=narrow)[2]
    bands = max(0.0, natural[1] - natural[0])
    pad = max(0.0, natural[0] - natural[1])
    heights = [plan_row(lower, 0.0, reserve=bands, widths=narrow)[2],
               plan_row(middle, 0.0, TAPS, pad, widths=narrow)[2], plan_row(upper, 0.0, widths=narrow)[2]]
    followers_top = t.g(at.keepout_y - FOLLOWER_HEADROOM)
    y = t.g(followers_top - sum(heights))
    followers_bottom = y
    followers_x = t.g(FOLLOWERS_X + RING_WIDTH + RING_MARGIN)
    y = place_row(lower, followers_x, y, reserve=bands, widths=narrow)
    detector_index = len(channels)
    y = place_row(middle, followers_x, y, TAPS, pad, widths=narrow)
    place_row(upper, followers_x, y, widths=narrow)
    followers = list(channels)
    followers_right = max(ox + tile.width for _, placed, _ in followers for tile, ox, _ in placed)
    if followers_right + RING_MARGIN + RING_WIDTH > region_x - 1.0:
        raise BlockLayoutError(f"the followers reach x {followers_right:.1f}, into the bias region at {region_x}")

    # BIAS REGION: rows below the followers' band, then above it
    # Rows that fit under the band go there in their order, the others above it.
    band = (followers_bottom - RING_MARGIN - RING_WIDTH, followers_top + RING_MARGIN)
    y = ROW_FIRST
    later = []
    for row in rows:
        _, _, following = plan_row(row, y)
        if following > band[0]:
            later.append(row)
            continue
        y = place_row(row, rows_x, y)
    y = t.g(band[1] + CHANNEL_MARGIN)
    for row in later:
        y = place_row(row, rows_x, y)
    region_top = y

    # RISERS UP TO THEIR TRACKS, TRACKS OUT TO THE TRUNKS
    spans = {net: [] for net in trunk_nets}
    tracks_um = {}
    right_end = rows_x
    for index, (tracks, placed, top) in enumerate(channels):
        by_net = {track.net: track for track in tracks}
        for tile, ox, oy in placed:
            if index >= len(followers):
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
            x_start = min(x0 for x0, _ in track.xs) - 0.3
            x_end = max(x1 for _, x1 in track.xs) + 0.3
            if track.net in trunk_x:
                tx = trunk_x[track.net]
                x_start, x_end = min(x_start, tx), max(x_end, tx + _width(track.net))
                spans[track.net].append((track.y0, track.y1))
            if track.layer == tech.METAL3:
                tracks_um.setdefault(track.net, []).append(t.g(x_end - x_start))
            if track.layer == tech.METAL3:
                t.rect(cell, tech.METAL3, (x_start, track.y0, x_end, track.y1))
                if track.net not in colpitts.BLOCK_PORTS:
                    # inner nets keep the schematic's names through the extraction
                    cell.add(gdstk.Label(track.net, (t.g(x_end - 0.2), t.g((track.y0 + track.y1) / 2)),
                                         layer=tech.METAL3_TEXT[0], texttype=tech.METAL3_TEXT[1]))
                if track.net in trunk_x:
                    t.vias(cell, tech.VIA3, (tx, track.y0, tx + _width(track.net), track.y1),
                           inset_x=0.05, inset_y=0.0 if track.y1 - track.y0 < 0.5 else 0.05)

    # FOLLOWERS' RING, tied where the vss tracks leave it
    box = (t.g(FOLLOWERS_X + RING_WIDTH), t.g(followers_bottom - RING_MARGIN), t.g(followers_right + RING_MARGIN),
           t.g(followers_top + FOLLOWER_RING_TOP))
    follower_ring = guard_ring("colpitts_ring_followers", box, kind="ptap", width=RING_WIDTH, net="vss", kit=kit)
    cell.add(gdstk.Reference(follower_ring.cell))
    for tracks, _, _ in followers:
        for track in tracks:
            if track.net == "vss":
                tie = (box[2], track.y0, box[2] + RING_WIDTH, track.y1)
                t.rect(cell, tech.METAL2, tie)
                t.vias(cell, tech.VIA2, tie)
                t.vias(cell, tech.VIA1, tie)

    # TAPS FROM THE CORE'S LEADS, on Metal5 down to the detectors' channel
    detector_tracks = {track.net: track for track in channels[detector_index][0]}
    tap_lengths = {}
    for net, lead, drop in (("outp", at.outp_lead, OUTP_DROP_X), ("outn", at.outn_lead, OUTN_DROP_X)):
        track = detector_tracks[net]
        tap_lengths[net] = _tap(cell, lead, at.taps[net], drop, (track.y0, track.y1),
                                max(x1 for _, x1 in track.xs) + 0.3)
    vbias_low = (t.g(followers_bottom - RING_MARGIN - RING_WIDTH - VBIAS_BELOW - _width("vbias")),
                 t.g(followers_bottom - RING_MARGIN - RING_WIDTH - VBIAS_BELOW))
    _vbias(cell, at, vbias_low, trunk_x["vbias"] + _width("vbias"))
    spans["vbias"].append(vbias_low)
    t.vias(cell, tech.VIA4, (trunk_x["vbias"], vbias_low[0], trunk_x["vbias"] + _width("vbias"), vbias_low[1]))

    # TAIL from the core's pin, on Metal3 below the core
    tx0, tx1, ty = at.tail
    low, high = at.tail_y
    t.rect(cell, tech.METAL3, (tx0, low, tx1, ty + 0.5))
    t.rect(cell, tech.METAL3, (tx0, low, trunk_x["tail"] + _width("tail"), high))
    t.vias(cell, tech.VIA3, (trunk_x["tail"], low, trunk_x["tail"] + _width("tail"), high))
    spans["tail"].append(at.tail_y)

    # VSS from the tank ring's bottom side, on Metal2
    low, high = at.vss_strap
    t.rect(cell, tech.METAL2, (VSS_VIAS[0], low, trunk_x["vss"] + _width("vss"), high))
    t.vias(cell, tech.VIA1, (VSS_VIAS[0], low, VSS_VIAS[1], high))
    _stack(cell, (trunk_x["vss"], low, trunk_x["vss"] + _width("vss"), high), tech.METAL2, tech.METAL4)
    spans["vss"].append(at.vss_strap)

    # PINS of vdd and en at their trunks' feet
    pins = []
    foot = REGION_BOTTOM + RING_WIDTH + RING_MARGIN
    for net in ("vdd", "en"):
        spans[net].append((foot, foot + 2.0))
        pin = Pin(net, tech.METAL4, (trunk_x[net], foot, trunk_x[net] + _width(net), foot + 2.0))
        label_pin(cell, pin, tech.METAL4_TEXT, tech.METAL4_PIN)
        pins.append(pin)

    # TRUNKS on Metal4
    trunks_um = {}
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
        trunks_um[net] = t.g(high - low)

    # RING of the bias region, tied to the vss strap
    bias_box = (region_x + RING_WIDTH, REGION_BOTTOM + RING_WIDTH, t.g(right_end + RING_MARGIN),
                t.g(region_top + RING_MARGIN))
    ring = guard_ring("colpitts_ring_bias", bias_box, kind="ptap", width=RING_WIDTH, net="vss", kit=kit)
    cell.add(gdstk.Reference(ring.cell))
    t.vias(cell, tech.VIA1, (region_x, at.vss_strap[0], region_x + RING_WIDTH, at.vss_strap[1]))

    # PINS on the core's leads and ring, labelled in the top cell
    for net in ("outp", "outn", "vcc", "vss"):
        layer, box = at.pins[net].layer, at.pins[net].box
        pin = Pin(net, layer, box)
        texts = {tech.TOPMETAL1: (tech.TOPMETAL1_TEXT, tech.TOPMETAL1_PIN),
                 tech.TOPMETAL2: (tech.TOPMETAL2_TEXT, tech.TOPMETAL2_PIN),
                 tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN)}[layer]
        label_pin(cell, pin, *texts)
        pins.append(pin)

    params = {"rows": [[tile.name for tile, _, _ in placed] for _, placed, _ in channels],
              "trunks": trunk_x, "region": [region_x, REGION_BOTTOM, bias_box[2] + RING_WIDTH, bias_box[3] + RING_WIDTH],
              "ring": ring.rings[0].record(), "follower_ring": follower_ring.rings[0].record(), "keepout": keepout,
              "taps": {"width_um": TAP_WIDTH, "layer": "Metal5", "length_um": tap_lengths},
              "routes": {net: {"width_um": _width(net), "trunk_um": trunks_um.get(net, 0.0),
                               "tracks_um": sorted(tracks_um.get(net, []))} for net in sorted(tracks_um)}}
    return View(colpitts.BLOCK, cell, text, list(colpitts.BLOCK_PORTS), pins=pins,
                rings=ring.rings + follower_ring.rings + core.rings,
                params=params, kit=kit)


def _string_names(text, parts):
    used = set()
    for ports, lines in _subckts(text).values():
        for words in lines:
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in parts:
                used.add(plain[-1])
    return used


def _tap(cell, lead, band, drop, channel, end):
    """TopVia1 from the lead down to Metal5, the tap out to the drop, down to its channel band and along it."""
    x0, x1 = lead
    pad = (x0 + 0.5, band[0], x1 - 0.5, band[0] + TAP_PAD)
    t.rect(cell, tech.METAL5, pad)
    t.vias(cell, tech.TOPVIA1, pad, inset_x=tech.RULES["TV1.d"], inset_y=tech.RULES["TV1.c"],
           size=tech.RULES["TV1.a"], pitch=tech.RULES["TV1.a"] + tech.RULES["TV1.b"])
    right = drop + TAP_WIDTH
    t.rect(cell, tech.METAL5, (x0 + 0.5, band[0], right, band[1]))
    t.rect(cell, tech.METAL5, (drop, channel[0], right, band[1]))
    t.rect(cell, tech.METAL5, (drop, channel[0], end, channel[1]))
    return t.g((right - x0 - 0.5) + (band[1] - channel[0]) + (end - drop))


def _vbias(cell, at, low_line, end):
    """TopVia2 from the spiral's centre-tap lead to TopMetal1, TopVia1 to Metal5, and the line to the row."""
    x0, x1 = at.vbias_lead
    t.rect(cell, tech.TOPMETAL1, (x0, at.vbias_tm1[0], x1, at.vbias_tm1[1]))
    pin = (x0, at.lead_pin[0], x1, at.lead_pin[1])
    t.vias(cell, tech.TOPVIA2, pin, inset_x=1.0, inset_y=0.5, size=tech.RULES["TV2.a"],
           pitch=tech.RULES["TV2.a"] + tech.RULES["TV2.b"])
    line = at.taps["vbias"]
    pad = t.g(at.keepout_y - VBIAS_PAD)
    t.rect(cell, tech.METAL5, (x0, pad, x1, at.keepout_y))
    low = max(at.vbias_tm1[0] + tech.RULES["TV1.d"], pad + tech.RULES["TV1.c"])
    t.vias(cell, tech.TOPVIA1, (x0, low, x1, at.keepout_y - tech.RULES["TV1.c"]), inset_x=tech.RULES["TV1.d"],
           inset_y=0.0, size=tech.RULES["TV1.a"], pitch=tech.RULES["TV1.a"] + tech.RULES["TV1.b"])

    # out along the taps to past the tank ring, then down and across below them
    drop = (VBIAS_DROP_X, VBIAS_DROP_X + VBIAS_DROP)
    t.rect(cell, tech.METAL5, (x0, line[0], drop[1], line[1]))
    t.rect(cell, tech.METAL4, (drop[0], low_line[0], drop[1], line[1]))
    t.vias(cell, tech.VIA4, (drop[0], line[0], drop[1], line[1]), inset_x=0.05, inset_y=0.0)
    t.vias(cell, tech.VIA4, (drop[0], low_line[0], drop[1], low_line[1]), inset_x=0.05, inset_y=0.0)
    t.rect(cell, tech.METAL5, (drop[0], low_line[0], end, low_line[1]))
