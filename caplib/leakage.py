"""Leakage of the disabled oscillator, whole and part by part: python -m caplib.leakage DESIGN."""

import argparse
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from caplib import ngspice, tech
from caplib.blocks import colpitts as block
from caplib.sizing.shift import ShiftError, swap_subckt

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "colpitts.limits.toml"
LEAK = ROOT / "benches" / "colpitts" / "leak.sp"
REPORT = "doc/colpitts_leakage.rst"
TEMP = 125.0                # C, as the leakage row is judged
AGREEMENT = 0.10            # the parts' sum against the whole block
SUPPLIES = ("vdd", "vcc")
SUBSTRATE = "vss"

# DISABLED LEVELS
# Each part is given its inputs at the level the enable sets them to; its own outputs are left
# to the part, so a node that the block fails to pull down shows as a difference from the whole.
LOW, HIGH = "0", "{vdd}"
LINES = {"pptat": HIGH, "pctat": HIGH, "nptat": LOW, "nctat": LOW}
PARTS = {
    "colpitts_enable": ("enable inverter", ["vdd", "vss", "en", "enb"],
                        {"vdd": HIGH, "vss": LOW, "en": LOW}),
    "colpitts_bias": ("PTAT and CTAT cells, vbias", ["vdd", "vss", "en", "enb", "vbias", *LINES],
                      {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH}),
    "colpitts_detector": ("detector, replica and reference",
                          ["vdd", "vss", "en", "enb", "outp", "outn", "vbias", "det", "ref", *LINES],
                          {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH, "outp": LOW, "outn": LOW,
                           "vbias": LOW, **LINES}),
    "colpitts_amp": ("error amplifier and tail drive",
                     ["vdd", "vss", "en", "enb", "det", "ref", "tail", *LINES],
                     {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH, "det": LOW, "ref": LOW, **LINES}),
    "colpitts_core": ("core from vcc", ["vcc", "vss", "outp", "outn", "vbias", "tail"],
                      {"vcc": HIGH, "vss": LOW, "vbias": LOW, "tail": LOW}),
}

# NWELL DIODE
# No netlist holds the junction of an NWell on a supply to the substrate. The kit's only model of
# an NWell to p-substrate junction is ddnwpsub, the outer diode of its isolbox, and we use it here.
WELL_MODEL = "ddnwpsub"
LAYERS = {
    "nwell": tech.NWELL, "activ": tech.ACTIV, "psd": tech.PSD, "gatpoly": tech.GATPOLY, "cont": tech.CONT,
    "metal1": tech.METAL1, "via1": tech.VIA1, "metal2": tech.METAL2, "via2": tech.VIA2,
    "metal3": tech.METAL3, "via3": tech.VIA3, "metal4": tech.METAL4, "via4": tech.VIA4,
    "metal5": tech.METAL5, "mim": tech.MIM, "topvia1": tech.TOPVIA1, "topmetal1": tech.TOPMETAL1,
    "topvia2": tech.TOPVIA2, "topmetal2": tech.TOPMETAL2,
    "metal1_text": tech.METAL1_TEXT, "metal2_text": tech.METAL2_TEXT, "metal3_text": tech.METAL3_TEXT,
    "metal4_text": tech.METAL4_TEXT, "metal5_text": tech.METAL5_TEXT,
    "topmetal1_text": tech.TOPMETAL1_TEXT, "topmetal2_text": tech.TOPMETAL2_TEXT,
}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# Sizes the densities are differenced from, in um2 and um
DENSITY_AREAS = (1e4, 2e4)
DENSITY_PERIMETERS = (1e3, 2e3)


class LeakageError(RuntimeError):
    """A run that gives no leakage, or parts that do not add up to the block."""


@dataclass(frozen=True)
class Job:
    corner: ngspice.Corner
    part: str | None = None     # None runs the whole block
    extracted: bool = False

    @property
    def name(self):
        if self.extracted:
            return f"{self.corner.name}_colpitts_extracted"
        return f"{self.corner.name}_{self.part or 'colpitts'}"


@dataclass(frozen=True)
class Well:
    labels: tuple               # labels of the net the well is tied to
    area: float                 # um2
    perimeter: float            # um, holes included
    origin: tuple               # lower left corner, um

    @property
    def where(self):
        return f"NWell of {self.area:.4g} um2 at ({self.origin[0]:g}, {self.origin[1]:g})"


@dataclass(frozen=True)
class Density:
    area: float                 # A/um2
    perimeter: float            # A/um


# DECKS
def part_deck(part):
    """An operating point of one part alone with its inputs at their disabled levels."""
    _, ports, levels = PARTS[part]
    lines = [f"{part} leak: supply current of the part alone with en low"]
    nodes = []
    for port in ports:
        if port in levels:
            lines.append(f"V{port} {port} 0 {levels[port]}")
        else:
            lines.append(f"R{port} {port} 0 1e12")  # a floating output still needs a DC path
        nodes.append(port)
    supplies = [port for port in ports if port in SUPPLIES]
    current = " + ".join(f"i(v{port})" for port in supplies)
    lines += [f"X1 {' '.join(nodes)} {part}", "", ".control", "set num_threads=1", "op",
              f"let ileak_ua = -({current}) * 1e6", 'echo "ileak_ua = $&ileak_ua"', ".endc", "", ".end", ""]
    return "\n".join(lines)


def leak_deck():
    return LEAK.read_text()


def density_deck():
    """Reverse current of the kit's NWell diode per um2 and per um of edge, at the supply."""
    # ngspice puts gmin across each of the model's four junctions, which at 27 C carries more than a
    # 1000 um2 well, so each density is the difference of two sizes.
    small, large = DENSITY_AREAS
    short, long = DENSITY_PERIMETERS
    edge, area = short / 100, small / 100      # held while the other size changes
    return "\n".join([
        "nwell density: reverse current of the NWell to substrate diode",
        "Va1 a1 0 {vdd}", "Va2 a2 0 {vdd}", "Vp1 p1 0 {vdd}", "Vp2 p2 0 {vdd}",
        f"Xa1 a1 0 {WELL_MODEL} ab={small:g}p pb={edge:g}u",
        f"Xa2 a2 0 {WELL_MODEL} ab={large:g}p pb={edge:g}u",
        f"Xp1 p1 0 {WELL_MODEL} ab={area:g}p pb={short:g}u",
        f"Xp2 p2 0 {WELL_MODEL} ab={area:g}p pb={long:g}u",
        "", ".control", "set num_threads=1", "op",
        f"let area_a = (i(va1) - i(va2)) / {large - small:g}",
        f"let perimeter_a = (i(vp1) - i(vp2)) / {long - short:g}",
        'echo "area_a = $&area_a"', 'echo "perimeter_a = $&perimeter_a"',
        ".endc", "", ".end", ""])


def run(job, includes, work):
    deck = leak_deck() if job.part is None else part_deck(job.part)
    corner = replace(job.corner, temp=TEMP)
    output = ngspice.run(ngspice.compose(deck, corner, includes), Path(work) / job.name)
    value = ngspice.figure(output, "ileak_ua")
    if not math.isfinite(value):
        raise LeakageError(f"{job.name}: ileak_ua = {value}")
    return value


def timed(job, includes, work):
    """run() and the CPU time of its ngspice, in s."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    value = run(job, includes, work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return value, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def well_density(corner, work, temp=TEMP):
    """Current densities of the NWell diode reverse biased at the corner's supply."""
    output = ngspice.run(ngspice.compose(density_deck(), replace(corner, temp=temp)),
                         Path(work) / f"{corner.name}_nwell_density")
    area, perimeter = ngspice.figure(output, "area_a"), ngspice.figure(output, "perimeter_a")
    for what, value in (("area", area), ("perimeter", perimeter)):
        if not value > 0:
            raise LeakageError(f"{corner.name}: the NWell diode's {what} current density is {value:.4g}, "
                               "no reverse current")
    return Density(area, perimeter)


# WELLS
def _read_layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise LeakageError(f"no layout {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LeakageError(f"cannot read {gds}: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LeakageError(f"{gds} has {len(tops)} top cells; name the cell")
        return layout, tops[0]
    if not layout.has_cell(cell):
        raise LeakageError(f"{gds} has no cell {cell}")
    return layout, layout.cell(cell)


def wells(gds, cell=None, layers=LAYERS):
    """Every NWell of a cell, merged, with the labels of the net its ties reach."""
    missing = sorted(set(LAYERS) - set(layers))
    if missing:
        raise LeakageError(f"the layer map has no {', '.join(missing)}")
    layout, top = _read_layout(gds, cell)
    top.flatten(-1, True)
    found = {name: layout.find_layer(*layers[name]) for name in LAYERS}
    if top.bbox().empty():
        raise LeakageError(f"{gds}: cell {top.name} is empty")
    if all(index is None or top.shapes(index).is_empty() for index in found.values()):
        raise LeakageError(f"{gds}: cell {top.name} holds nothing on the layers of the layer map")
    if found["nwell"] is None or top.shapes(found["nwell"]).is_empty():
        return []

    index = {name: layout.layer(*layers[name]) if found[name] is None else found[name] for name in LAYERS}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_polygon_layer(index[name], name) for name in LAYERS if not name.endswith("_text")}
    texts = {metal: l2n.make_text_layer(index[f"{metal}_text"], f"{metal}_text") for metal in METALS}

    # Only the ties of the wells are traced, so no device joins two nets. TopVia1 over MIM lands on
    # the top plate, not on Metal5.
    ntap = shapes["nwell"] & shapes["activ"] - shapes["psd"] - shapes["gatpoly"]
    topvia1 = shapes["topvia1"] - shapes["mim"]
    chain = [shapes["nwell"], ntap, shapes["cont"], *(shapes[name] for name in STACK), topvia1,
             shapes["topmetal1"], shapes["topvia2"], shapes["topmetal2"]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(chain[-1])
    for metal, text in texts.items():
        l2n.connect(shapes[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LeakageError(f"{gds}: no netlist could be traced in {top.name}")

    labels = {}
    for metal in METALS:
        for shape in top.shapes(index[f"{metal}_text"]).each():
            if shape.is_text():
                net = l2n.probe_net(shapes[metal], kdb.Point(shape.text.x, shape.text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shape.text.string)

    found_wells = []
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, shapes["nwell"], True).merged()
        for polygon in region.each():
            box = polygon.bbox()
            found_wells.append(Well(tuple(sorted(labels.get(net.cluster_id, ()))),
                                    polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu,
                                    (round(box.left * layout.dbu, 4), round(box.bottom * layout.dbu, 4))))
    drawn = kdb.Region(top.begin_shapes_rec(index["nwell"])).merged().area() * layout.dbu ** 2
    traced = sum(well.area for well in found_wells)
    if not math.isclose(traced, drawn, rel_tol=1e-9):
        raise LeakageError(f"{gds}: {traced:.6g} um2 of NWell traced to nets, {drawn:.6g} um2 drawn")
    return sorted(found_wells, key=lambda well: (well.origin, well.area))


def supply_wells(found, supplies=SUPPLIES):
    """The wells of each supply; a well on any other net, or on two supplies, fails."""
    result = {supply: [] for supply in supplies}
    for well in found:
        on = [label for label in well.labels if label in supplies]
        if SUBSTRATE in well.labels:
            raise LeakageError(f"the {well.where} is tied to {SUBSTRATE}")
        if not well.labels:
            raise LeakageError(f"the {well.where} is on no labelled net")
        if len(on) != 1:
            raise LeakageError(f"the {well.where} is on {', '.join(well.labels)}, "
                               f"not on exactly one of {', '.join(supplies)}; its diode is no listed path")
        result[on[0]].append(well)
    return result


def diode_ua(area, perimeter, density):
    """Reverse current of an NWell of area um2 and perimeter um, in uA."""
    for what, value in (("area", area), ("perimeter", perimeter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LeakageError(f"NWell {what} {value!r} is no size")
    return (area * density.area + perimeter * density.perimeter) * 1e6


def wells_ua(by_supply, density):
    return sum(diode_ua(well.area, well.perimeter, density) for found in by_supply.values() for well in found)


# EXTRACTED NETLIST
def with_wells(text, cell, by_supply):
    """The netlist with the kit's NWell diode of every well added inside subcircuit cell."""
    lines = text.splitlines()
    try:
        ports = block.subckt_ports(text, cell)
        start, stop = block.subckt_span(lines, cell)
    except block.BlockError as error:
        raise LeakageError(str(error)) from None

    # An extraction that already holds well diodes would count them twice.
    held = [line.split()[0] for line in lines[start + 1:stop]
            if any(word.lower() in (WELL_MODEL, "isolbox") for word in line.split()[1:])]
    if held:
        raise LeakageError(f"{cell} already holds NWell diodes ({', '.join(held)})")
    diodes = []
    for supply, found in by_supply.items():
        if found and (supply not in ports or SUBSTRATE not in ports):
            raise LeakageError(f"{cell} has no port {supply} or {SUBSTRATE} for the NWell diodes")
        for well in found:
            diodes.append(f"Xnwell{len(diodes) + 1} {supply} {SUBSTRATE} {WELL_MODEL} "
                          f"ab={well.area:.6g}p pb={well.perimeter:.6g}u")
    return "\n".join(lines[:stop] + diodes + lines[stop:]) + "\n"


def extracted_netlist(schematic, extracted, cell):
    """The block's netlist from the extraction; a part's extraction takes the part's place in the schematic."""
    try:
        text = Path(extracted).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LeakageError(f"{extracted}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    try:
        ports = block.subckt_ports(text, cell)
        start, stop = block.subckt_span(text.splitlines(), cell)
    except block.BlockError as error:
        raise LeakageError(f"{extracted}: {error}") from None
    body = [line for line in text.splitlines()[start + 1:stop] if line.strip() and not line.startswith("*")]
    if not any(line[0].upper() in "XMQD" for line in body):
        raise LeakageError(f"{extracted}: {cell} holds no device")
    if cell == block.BLOCK:
        if ports != block.BLOCK_PORTS:
            raise LeakageError(f"{extracted}: {cell} has ports {' '.join(ports)}, "
                               f"the block's are {' '.join(block.BLOCK_PORTS)}")
        return text
    try:
        return swap_subckt(schematic, cell, text)
    except ShiftError as error:
        raise LeakageError(f"{extracted}: {error}") from None


# CHECK
def compare(block_ua, parts_ua, wells=0.0):
    """The listed paths' sum and its departure from the whole block, which must stay within AGREEMENT."""
    if set(parts_ua) != set(PARTS):
        missing = sorted(set(PARTS) - set(parts_ua))
        raise LeakageError(f"no leakage for {', '.join(missing) or 'an unknown part'}")
    for name, value in [("colpitts", block_ua), ("NWell diodes", wells), *parts_ua.items()]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeakageError(f"{name}: leakage {value!r} is no number")
    if wells < 0:
        raise LeakageError(f"the NWell diodes' leakage is {wells:.4g} uA, which is no reverse current")
    total = sum(parts_ua.values()) + wells
    if block_ua <= 0:
        raise LeakageError(f"the block's leakage is {block_ua:.4g} uA, which is no current into the supplies")
    departure = abs(total - block_ua) / block_ua
    if departure > AGREEMENT:
        raise LeakageError(f"the listed paths add up to {total:.4g} uA against {block_ua:.4g} uA for the block, "
                           f"{departure * 100:.1f} % apart (at most {AGREEMENT * 100:g} %)")
    return total, departure


def worst(departures):
    """The corner whose listed paths depart most from its block."""
    if not departures:
        raise LeakageError("no corner to compare")
    name = max(departures, key=lambda corner: departures[corner])
    return name, departures[name]


# RUNS
def _includes(build):
    build = Path(build)
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts.spice"]
    for path in includes:
        if not path.is_file():
            raise LeakageError(f"{path} is missing; build the design first")
    return includes


def leakage(build="build", work="build/leakage", jobs=2):
    """Block and part leakage at every corner of the limits file, at TEMP."""
    includes = _includes(build)
    plan = [Job(corner, part) for corner in ngspice.corners(LIMITS) for part in (None, *PARTS)]
    with ProcessPoolExecutor(jobs) as pool:
        values = list(pool.map(run, plan, [includes] * len(plan), [work] * len(plan)))
    results = {}
    for job, value in zip(plan, values):
        results.setdefault(job.corner.name, {})[job.part] = value
    return results


@dataclass
class Extraction:
    schematic: dict             # corner: part or None for the block: uA
    extracted: dict             # corner: uA, the extracted block with its wells
    cpu_s: dict                 # corner: CPU time of the extracted run, s
    density: dict               # corner: Density
    wells: dict                 # supply: [Well]
    source: str                 # extracted netlist and cell

    def wells_ua(self, corner):
        return wells_ua(self.wells, self.density[corner])


def leakage_extracted(extracted, gds, cell=block.BLOCK, build="build", work="build/leakage", jobs=2):
    """The schematic study, and the block with the extraction and the wells of the GDS in it."""
    includes = _includes(build)
    by_supply = supply_wells(wells(gds, cell))
    netlist = extracted_netlist(includes[1].read_text(), extracted, cell)
    netlist = with_wells(netlist, cell, by_supply)
    folder = Path(work) / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "colpitts.spice").write_text(netlist)
    extracted_includes = [includes[0], folder / "colpitts.spice"]

    corners = ngspice.corners(LIMITS)
    plan = [Job(corner, part) for corner in corners for part in (None, *PARTS)]
    with ProcessPoolExecutor(jobs) as pool:
        schematic = [pool.submit(run, job, includes, work) for job in plan]
        extracted_runs = [pool.submit(timed, Job(corner, extracted=True), extracted_includes, work)
                          for corner in corners]
        densities = [pool.submit(well_density, corner, work) for corner in corners]
        values = [future.result() for future in schematic]
        timed_values = [future.result() for future in extracted_runs]
        density = {corner.name: future.result() for corner, future in zip(corners, densities)}
    results = {}
    for job, value in zip(plan, values):
        results.setdefault(job.corner.name, {})[job.part] = value
    return Extraction(results, {corner.name: value for corner, (value, _) in zip(corners, timed_values)},
                      {corner.name: cpu for corner, (_, cpu) in zip(corners, timed_values)},
                      density, by_supply, f"{extracted} ({cell})")


# REPORT
def _parts(values):
    return {part: values[part] for part in PARTS}


def report(results, command):
    lines = [f".. Generated by {command}; do not edit.", "",
             "Colpitts leakage", "================", "",
             f"With ``en`` low, we take the current into ``vdd`` and ``vcc`` of the whole block at "
             f"{TEMP:g} C at each corner's process and supply, as the ``leakage`` row does, and that of "
             "each part alone with its inputs held where the enable puts them (lines and ``enb`` at "
             "their rails, ``vbias``, ``tail``, ``det``, ``ref`` and the tank at ``vss``). The parts must "
             f"add up to the block within {AGREEMENT * 100:g} %. Every figure comes from one run of the "
             "command above.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - part", *(f"     - {name} (nA)" for name in results)]
    for part, (what, _, _) in PARTS.items():
        lines.append(f"   * - ``{part}``, {what}")
        lines += [f"     - {results[name][part] * 1e3:.3g}" for name in results]
    lines.append("   * - sum of the parts")
    lines += [f"     - {compare(values[None], _parts(values))[0] * 1e3:.3g}" for values in results.values()]
    lines.append("   * - whole block (``leak`` bench)")
    lines += [f"     - {values[None] * 1e3:.3g}" for values in results.values()]
    return "\n".join(lines) + "\n"


def report_extracted(study, command):
    corners = list(study.schematic)
    count = sum(len(found) for found in study.wells.values())
    lines = [f".. Generated by {command}; do not edit.", "",
             "Colpitts leakage", "================", "",
             f"With ``en`` low, we take the current into ``vdd`` and ``vcc`` of the whole block at "
             f"{TEMP:g} C at each corner's process and supply, as the ``leakage`` row does, and that of "
             "each part alone with its inputs held where the enable puts them (lines and ``enb`` at "
             "their rails, ``vbias``, ``tail``, ``det``, ``ref`` and the tank at ``vss``). "
             "Every figure comes from one run of the command above.", "",
             f"The extracted block is ``{study.source}``. Its netlist holds the devices of the kit's LVS deck "
             "and the wiring capacitance, but no netlist holds the junction of an NWell on a supply to the "
             f"substrate. We therefore add the kit's ``{WELL_MODEL}`` diode (the outer junction of its "
             "``isolbox``) for every NWell of the layout, from its area and perimeter, and list these "
             "diodes as a path of their own. The listed paths must add up to the block within "
             f"{AGREEMENT * 100:g} %, on the schematic and on the extraction.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - path", *(f"     - {name}, {view} (nA)" for name in corners for view in ("schematic", "extracted"))]
    for part, (what, _, _) in PARTS.items():
        lines.append(f"   * - ``{part}``, {what}")
        for name in corners:
            lines += [f"     - {study.schematic[name][part] * 1e3:.3g}"] * 2
    lines.append(f"   * - NWell to substrate diodes ({count} wells)")
    for name in corners:
        lines += ["     - none", f"     - {study.wells_ua(name) * 1e3:.3g}"]
    lines.append("   * - sum of the listed paths")
    for name in corners:
        values = study.schematic[name]
        lines += [f"     - {compare(values[None], _parts(values))[0] * 1e3:.3g}",
                  f"     - {compare(study.extracted[name], _parts(values), study.wells_ua(name))[0] * 1e3:.3g}"]
    lines.append("   * - whole block (``leak`` bench)")
    for name in corners:
        lines += [f"     - {study.schematic[name][None] * 1e3:.3g}", f"     - {study.extracted[name] * 1e3:.3g}"]

    lines += ["", "NWell diodes", "------------", "",
              f"The densities are the reverse current of ``{WELL_MODEL}`` at the corner's supply and {TEMP:g} C, "
              "per um2 of well and per um of its edge (holes included). The process corner does not change "
              "the model.", "",
              ".. list-table::", "   :header-rows: 1", "",
              f"   * - at {TEMP:g} C", *(f"     - {name}" for name in corners),
              "   * - area density (pA/um2)", *(f"     - {study.density[name].area * 1e12:.4g}" for name in corners),
              "   * - edge density (pA/um)",
              *(f"     - {study.density[name].perimeter * 1e12:.4g}" for name in corners)]
    for supply, found in study.wells.items():
        area = sum(well.area for well in found)
        perimeter = sum(well.perimeter for well in found)
        lines.append(f"   * - ``{supply}``, {len(found)} wells, {area:.4g} um2, {perimeter:.4g} um (nA)")
        lines += [f"     - {wells_ua({supply: found}, study.density[name]) * 1e3:.3g}" for name in corners]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="the oscillator's design file (built into --build)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--extracted", help="extracted netlist of the block, or of the part named by --cell")
    parser.add_argument("--gds", help="layout the extraction was taken from")
    parser.add_argument("--cell", default=block.BLOCK,
                        help="subcircuit and layout cell of the extraction; a part replaces its schematic")
    args = parser.parse_args(argv)
    command = f"python -m caplib.leakage {args.design}"
    try:
        if (args.extracted is None) != (args.gds is None):
            raise LeakageError("--extracted and --gds go together")
        if args.extracted is None:
            results = leakage(args.build, Path(args.build) / "leakage", args.jobs)
            for name, values in results.items():
                total, departure = compare(values[None], _parts(values))
                print(f"{name}: block {values[None] * 1e3:.4g} nA, parts {total * 1e3:.4g} nA, "
                      f"{departure * 100:.2f} % apart")
            text = report(results, command)
        else:
            study = leakage_extracted(args.extracted, args.gds, args.cell, args.build,
                                      Path(args.build) / "leakage", args.jobs)
            departures = {}
            for name, values in study.schematic.items():
                total, departure = compare(values[None], _parts(values))
                wells_na = study.wells_ua(name) * 1e3
                extracted_total, departures[name] = compare(study.extracted[name], _parts(values),
                                                            study.wells_ua(name))
                print(f"{name}: schematic block {values[None] * 1e3:.4g} nA, parts {total * 1e3:.4g} nA, "
                      f"{departure * 100:.2f} % apart; extracted block {study.extracted[name] * 1e3:.4g} nA, "
                      f"parts and wells ({wells_na:.4g} nA) {extracted_total * 1e3:.4g} nA, "
                      f"{departures[name] * 100:.2f} % apart; extracted run {study.cpu_s[name]:.2f} s CPU")
            name, departure = worst(departures)
            print(f"largest departure on the extraction: {departure * 100:.2f} % at {name}; "
                  f"extracted runs {sum(study.cpu_s.values()):.2f} s CPU in all")
            command += f" --extracted {args.extracted} --gds {args.gds}"
            if args.cell != block.BLOCK:
                command += f" --cell {args.cell}"
            text = report_extracted(study, command)
    except (LeakageError, ngspice.NgspiceError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
