"""A mirror's ratio as drawn in its GDS against its schematic netlist: python -m caplib.mirrorcheck GDS SPICE CELL."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from caplib import rings, tech

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = ("vss", "vdd")
TOLERANCE = 1e-6        # relative, on each output's ratio to the input
PROBLEMS_SHOWN = 5

# LAYERS
CONNECTED = [("activ", tech.ACTIV), ("poly", tech.GATPOLY), ("cont", tech.CONT), ("metal1", tech.METAL1),
             ("via1", tech.VIA1), ("metal2", tech.METAL2), ("via2", tech.VIA2), ("metal3", tech.METAL3),
             ("via3", tech.VIA3), ("metal4", tech.METAL4), ("via4", tech.VIA4), ("metal5", tech.METAL5)]
TEXTS = {"metal1": tech.METAL1_TEXT, "metal2": tech.METAL2_TEXT, "metal3": tech.METAL3_TEXT,
         "metal4": tech.METAL4_TEXT, "metal5": tech.METAL5_TEXT}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]


class MirrorCheckError(ValueError):
    """The netlist or the layout could not be judged."""


@dataclass
class Side:
    net: str
    width: float = 0.0      # um, summed over every gate
    gates: int = 0
    lengths: set = field(default_factory=set)

    def add(self, width, length, gates=1):
        self.width += width
        self.gates += gates
        self.lengths.add(round(length, 4))


@dataclass
class Mirror:
    """Sides of a mirror, input first, and the rail its sources and dummies sit on."""
    polarity: str
    rail: str
    sides: list
    dummies: int = 0

    def side(self, net):
        return next((side for side in self.sides if side.net == net), None)

    def ratios(self):
        first = self.sides[0].width
        return [side.width / first for side in self.sides[1:]]


# SCHEMATIC
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise MirrorCheckError(f"{where}: unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def schematic(text, cell):
    """The sides of a mirror from its schematic subcircuit (devices as X d g s b model w= l= ng= m=)."""
    lines = [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise MirrorCheckError(f"the netlist holds {len(start)} subcircuits named {cell}, one expected")
    ports = lines[start[0]].split()[2:]
    devices = []
    for line in lines[start[0] + 1:]:
        fields = line.split()
        if fields[0].lower() == ".ends":
            break
        where = f"{cell} line {fields[0]}"
        models = [word for word in fields if word in MODELS]
        if fields[0][0].upper() != "X" or len(models) != 1 or fields.index(models[0]) != 5:
            raise MirrorCheckError(f"{where}: not a mirror device (X d g s b sg13_lv_nmos|sg13_lv_pmos w= l= ng=)")
        params = {}
        for word in fields[6:]:
            key, sep, value = word.partition("=")
            if not sep:
                raise MirrorCheckError(f"{where}: unreadable parameter {word!r}")
            params[key.lower()] = _number(value, where)
        if "w" not in params or "l" not in params:
            raise MirrorCheckError(f"{where}: no w or l")
        devices.append((fields[1:5], models[0], params))
    else:
        raise MirrorCheckError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise MirrorCheckError(f"subcircuit {cell} holds no device")

    polarities = {model for _, model, _ in devices}
    if len(polarities) != 1:
        raise MirrorCheckError(f"subcircuit {cell} mixes {', '.join(sorted(polarities))}")
    rails = {nets[2] for nets, _, _ in devices}
    if len(rails) != 1 or next(iter(rails)) not in ports:
        raise MirrorCheckError(f"subcircuit {cell} has sources on {', '.join(sorted(rails))}, one rail port expected")
    rail = rails.pop()
    sides = [Side(port) for port in ports if port != rail]
    if not sides:
        raise MirrorCheckError(f"subcircuit {cell} has no port besides its rail")
    mirror = Mirror(MODELS[polarities.pop()], rail, sides)
    for (drain, gate, source, bulk), _, params in devices:
        if drain == rail and gate == rail:
            mirror.dummies += 1
            continue
        side = mirror.side(drain)
        if side is None:
            raise MirrorCheckError(f"subcircuit {cell} has a drain on {drain}, which is no port")
        if gate != sides[0].net:
            raise MirrorCheckError(f"subcircuit {cell} has a gate on {gate}, not on the input {sides[0].net}")
        count = params.get("m", 1)
        side.add(params["w"] * 1e6 * count, params["l"] * 1e6, round(params.get("ng", 1) * count))
    return mirror


# LAYOUT
def _extract(layout, cell):
    """Flat netlist of the cell with nmos and pmos gates as devices, nets named by their labels."""
    flat = layout.dup()
    top = flat.cell(cell.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    index = {}
    for name, (number, datatype) in CONNECTED + [("psd", tech.PSD), ("nwell", tech.NWELL)]:
        found = flat.find_layer(number, datatype)
        index[name] = flat.layer(number, datatype) if found is None else found
    layers = {name: l2n.make_polygon_layer(index[name], name) for name, _ in CONNECTED + [("psd", None), ("nwell", None)]}
    texts = {}
    for metal, (number, datatype) in TEXTS.items():
        found = flat.find_layer(number, datatype)
        if found is not None:
            texts[metal] = l2n.make_text_layer(found, f"{metal}_text")

    gate = layers["activ"] & layers["poly"]
    diffusion = layers["activ"] - layers["poly"]
    ngate, pgate = gate - layers["psd"], gate & layers["psd"]
    ndiff, pdiff = diffusion - layers["psd"], diffusion & layers["psd"]
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": layers["poly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": layers["poly"]})

    for region in (ndiff, pdiff, layers["poly"], layers["cont"]):
        l2n.connect(region)
    for region in (ndiff, pdiff, layers["poly"]):
        l2n.connect(region, layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["cont"], layers["metal1"])
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(cell.name)


def _net(device, terminal):
    net = device.net_for_terminal(terminal)
    return None if net is None else (net.name or None)


def drawn(layout, cell, polarity, sides, rail):
    """The sides as drawn: every gate whose drain reaches a labelled side, with its width; problems found."""
    l2n, circuit = _extract(layout, cell)
    if circuit is None:
        raise MirrorCheckError(f"no netlist could be extracted from {cell.name}")
    mirror = Mirror(polarity, rail, [Side(net) for net in sides])
    problems = []
    wanted = "NMOS" if polarity == "nmos" else "PMOS"
    for device in circuit.each_device():
        kind = device.device_class().name
        where = f"{kind} gate at ({device.trans.disp.x:g}, {device.trans.disp.y:g})"
        if kind != wanted:
            problems.append(f"{where} has the other polarity")
            continue
        width, length = device.parameter("W"), device.parameter("L")
        source, gate, drain = (_net(device, terminal) for terminal in (0, 1, 2))
        ends = {source, drain}
        if ends == {rail} and gate == rail:
            mirror.dummies += 1
            continue
        if rail not in ends:
            problems.append(f"{where} joins {source or 'an unlabelled net'} and {drain or 'an unlabelled net'}, "
                            f"neither of them the rail {rail}")
            continue
        other = (ends - {rail}).pop() if len(ends) == 2 else rail
        side = mirror.side(other)
        if side is None:
            problems.append(f"{where} has its drain on {other or 'an unlabelled net'}, no side of the mirror")
            continue
        if gate != sides[0]:
            problems.append(f"{where} has its gate on {gate or 'an unlabelled net'}, not on the input {sides[0]}")
        side.add(width, length)
    if len(problems) > PROBLEMS_SHOWN:
        problems = problems[:PROBLEMS_SHOWN] + [f"and {len(problems) - PROBLEMS_SHOWN} more such gates"]
    return mirror, problems


# VERDICT
def compare(intended, found):
    """Problems where the drawn mirror departs from the schematic, and a summary."""
    problems = []
    for want, have in zip(intended.sides, found.sides):
        if have.gates == 0:
            problems.append(f"no drawn gate drives side {want.net}")
        if have.lengths and have.lengths != want.lengths:
            problems.append(f"side {want.net} is drawn with l {sorted(have.lengths)} um, the schematic has "
                            f"{sorted(want.lengths)} um")
    if problems:
        return problems, ""
    for want, have, wanted, drawn_ratio in zip(intended.sides[1:], found.sides[1:], intended.ratios(), found.ratios()):
        if abs(drawn_ratio - wanted) > TOLERANCE * wanted:
            problems.append(f"{have.net} is drawn at {drawn_ratio:.6g} times the input ({have.width:g} um over "
                            f"{have.gates} gates against {found.sides[0].width:g} um), the schematic says "
                            f"{wanted:.6g} ({want.width:g} um against {intended.sides[0].width:g} um)")
    for want, have in zip(intended.sides, found.sides):
        if have.gates != want.gates:
            problems.append(f"side {want.net} has {have.gates} drawn gates, the schematic {want.gates}")
    summary = ("ratio " + ":".join(f"{side.width:g}" for side in found.sides) + " um of gate width in "
               + "/".join(str(side.gates) for side in found.sides) + f" gates, as the schematic, {found.dummies} "
               f"dummy gates")
    return problems, summary


def check(gds, netlist, cell_name):
    """Problems with one mirror cell, empty when its drawn ratio is the schematic's, and a summary."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        return [f"no schematic netlist {path} ({error.strerror or error})"], ""
    try:
        intended = schematic(text, cell_name)
        layout = rings.read_layout(gds)
        cell = rings.find_cell(layout, cell_name, gds)
        found, problems = drawn(layout, cell, intended.polarity, [side.net for side in intended.sides],
                                intended.rail)
    except (OSError, MirrorCheckError, rings.RingCheckError) as error:
        return [str(error)], ""
    more, summary = compare(intended, found)
    return problems + more, summary if not problems else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    problems, summary = check(args.gds, args.netlist, args.cell)
    for problem in problems:
        print(f"FAIL {args.cell}: {problem}")
    if not problems:
        print(f"pass {args.cell}: {summary}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
