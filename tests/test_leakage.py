import math
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from caplib import leakage, ngspice, spiral_model, tech
from caplib.blocks import colpitts as block
from caplib.build import KINDS, SHARED_KEYS, read_design, views

from tests.test_colpitts_core import DESIGN

PRIMITIVES = Path(__file__).parents[1] / "designs" / "primitives.toml"


def parts(value):
    return {part: value for part in leakage.PARTS}


# CHECK
@pytest.mark.parametrize("block_ua,total_ua", [(1.0, 1.099), (1.0, 0.901), (0.2, 0.2)])
def test_parts_within_ten_percent_pass(block_ua, total_ua):
    total, departure = leakage.compare(block_ua, parts(total_ua / len(leakage.PARTS)))
    assert total == pytest.approx(total_ua)
    assert departure == pytest.approx(abs(total_ua - block_ua) / block_ua)


@pytest.mark.parametrize("block_ua,total_ua", [(1.0, 1.101), (1.0, 0.899), (0.5, 1.0), (1.0, 0.5)])
def test_parts_just_past_ten_percent_fail(block_ua, total_ua):
    with pytest.raises(leakage.LeakageError, match="apart"):
        leakage.compare(block_ua, parts(total_ua / len(leakage.PARTS)))


def test_the_sum_is_taken_over_unequal_parts():
    values = {part: 0.1 * (index + 1) for index, part in enumerate(leakage.PARTS)}
    total, _ = leakage.compare(sum(values.values()), values)
    assert total == pytest.approx(1.5)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.1", True])
def test_a_garbled_figure_fails(bad):
    values = parts(0.1)
    values["colpitts_bias"] = bad
    with pytest.raises(leakage.LeakageError, match="no number"):
        leakage.compare(0.5, values)
    with pytest.raises(leakage.LeakageError, match="no number"):
        leakage.compare(bad, parts(0.1))


def test_a_missing_part_fails():
    values = parts(0.1)
    del values["colpitts_amp"]
    with pytest.raises(leakage.LeakageError, match="colpitts_amp"):
        leakage.compare(0.4, values)


def test_no_current_into_the_block_fails():
    with pytest.raises(leakage.LeakageError, match="no current"):
        leakage.compare(0.0, parts(0.0))


# DECKS
def test_a_part_is_driven_at_its_disabled_levels():
    deck = leakage.part_deck("colpitts_amp")
    assert "Vvdd vdd 0 {vdd}" in deck and "Ven en 0 0" in deck and "Venb enb 0 {vdd}" in deck
    assert "Vpptat pptat 0 {vdd}" in deck and "Vnptat nptat 0 0" in deck
    assert "Rtail tail 0 1e12" in deck
    assert "X1 vdd vss en enb det ref tail pptat pctat nptat nctat colpitts_amp" in deck
    assert "-(i(vvdd)) * 1e6" in deck
    assert "-(i(vvcc)) * 1e6" in leakage.part_deck("colpitts_core")


def test_every_part_has_the_ports_of_its_subcircuit(build):
    text = block.block_netlist(DESIGN, build)
    for part, (_, ports, _) in leakage.PARTS.items():
        assert block.subckt_ports(text, part) == ports


@pytest.fixture(scope="module")
def build(tmp_path_factory, kit_cache):
    folder = tmp_path_factory.mktemp("leak")
    for view in views(DESIGN):
        view.write(folder)
    (folder / "spice" / "colpitts.spice").write_text(block.block_netlist(DESIGN, folder))
    (folder / "models").mkdir()
    spiral_model.write_subckt(folder / "models" / "inductor3.spice")
    return folder


def test_the_enable_alone_leaks_little_at_fast_125(build, tmp_path):
    corner = ngspice.corner_named(leakage.LIMITS, "fast_cold")
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts.spice"]
    value = leakage.run(leakage.Job(corner, "colpitts_enable"), includes, tmp_path)
    assert 0 < value < 0.05


def test_a_missing_build_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="build the design first"):
        leakage.leakage(tmp_path, tmp_path / "work")


# EXTRACTED CHECK
@pytest.mark.parametrize("parts_ua,wells_ua", [(0.6, 0.501), (0.6, 0.299), (0.9, 0.201), (0.9, 0.0)])
def test_paths_with_wells_just_past_ten_percent_fail(parts_ua, wells_ua):
    with pytest.raises(leakage.LeakageError, match="apart"):
        leakage.compare(1.0, parts(parts_ua / len(leakage.PARTS)), wells_ua)


@pytest.mark.parametrize("parts_ua,wells_ua", [(0.6, 0.499), (0.6, 0.301), (0.9, 0.199), (0.6, 0.45)])
def test_paths_with_wells_within_ten_percent_pass(parts_ua, wells_ua):
    total, departure = leakage.compare(1.0, parts(parts_ua / len(leakage.PARTS)), wells_ua)
    assert total == pytest.approx(parts_ua + wells_ua)
    assert departure == pytest.approx(abs(parts_ua + wells_ua - 1.0))


@pytest.mark.parametrize("bad", [None, math.nan, -math.inf, "0.1", True])
def test_a_garbled_well_figure_fails(bad):
    with pytest.raises(leakage.LeakageError, match="no number"):
        leakage.compare(0.5, parts(0.1), bad)


def test_a_negative_well_current_fails():
    with pytest.raises(leakage.LeakageError, match="no reverse current"):
        leakage.compare(0.5, parts(0.1), -0.001)


@pytest.mark.parametrize("order", [["tt", "fast_cold", "slow_hot"], ["slow_hot", "fast_cold", "tt"]])
def test_the_largest_departure_is_found_in_either_order(order):
    departures = {"tt": 0.021, "fast_cold": 0.063, "slow_hot": 0.004}
    assert leakage.worst({name: departures[name] for name in order}) == ("fast_cold", 0.063)


def test_no_corner_to_compare_fails():
    with pytest.raises(leakage.LeakageError, match="no corner"):
        leakage.worst({})


# EXTRACTED NETLIST
CASES = Path(__file__).parent / "cases" / "leakage"


@pytest.mark.parametrize("case,cell,message", [
    ("garbled.spice", "colpitts", "no .ends"),
    ("no_devices.spice", "colpitts", "holds no device"),
    ("block_ports.spice", "colpitts", "ports vdd vcc vss outp outn"),
    ("two_blocks.spice", "colpitts", "2 subcircuits named colpitts"),
    ("block.spice", "colpitts_core", "0 subcircuits named colpitts_core"),
    ("core_ports.spice", "colpitts_core", "ports vcc vss outp outn vbias"),
    ("missing.spice", "colpitts", "cannot be read"),
])
def test_a_missing_or_garbled_extraction_fails(build, case, cell, message):
    schematic = (build / "spice" / "colpitts.spice").read_text()
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.extracted_netlist(schematic, CASES / case, cell)


def test_an_unreadable_extraction_fails(build, tmp_path):
    path = tmp_path / "colpitts.spice"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(leakage.LeakageError, match="cannot be read"):
        leakage.extracted_netlist((build / "spice" / "colpitts.spice").read_text(), path, "colpitts")


def test_the_block_extraction_is_taken_whole_and_a_part_replaces_its_schematic(build):
    schematic = (build / "spice" / "colpitts.spice").read_text()
    assert leakage.extracted_netlist(schematic, CASES / "block.spice", "colpitts") == \
        (CASES / "block.spice").read_text()
    swapped = leakage.extracted_netlist(schematic, CASES / "core.spice", "colpitts_core")
    lines = swapped.splitlines()
    start, stop = block.subckt_span(lines, "colpitts_core")
    assert lines[start + 1:stop] == (CASES / "core.spice").read_text().splitlines()[2:-1]
    assert block.subckt_ports(swapped, "colpitts") == block.BLOCK_PORTS


def test_wells_go_inside_their_cell_on_their_supply():
    text = (CASES / "block.spice").read_text()
    found = {"vdd": [leakage.Well(("vdd",), 200.0, 60.0, (0, 0)), leakage.Well(("vdd",), 48.5, 122.4, (5, 0))],
             "vcc": [leakage.Well(("vcc",), 10.0, 14.0, (9, 0))]}
    lines = leakage.with_wells(text, "colpitts", found).splitlines()
    assert lines[-4:] == ["Xnwell1 vdd vss ddnwpsub ab=200p pb=60u", "Xnwell2 vdd vss ddnwpsub ab=48.5p pb=122.4u",
                          "Xnwell3 vcc vss ddnwpsub ab=10p pb=14u", ".ends colpitts"]
    assert leakage.with_wells(text, "colpitts", {"vdd": [], "vcc": []}) == text


def test_an_extraction_that_holds_well_diodes_fails():
    text = (CASES / "block.spice").read_text().replace("C1 vdd", "Xwell vdd vss ddnwpsub ab=200p pb=60u\nC1 vdd")
    with pytest.raises(leakage.LeakageError, match="already holds NWell diodes \\(Xwell\\)"):
        leakage.with_wells(text, "colpitts", {"vdd": [], "vcc": []})


def test_a_well_on_a_supply_the_cell_lacks_fails():
    text = (CASES / "core.spice").read_text()
    with pytest.raises(leakage.LeakageError, match="no port vdd"):
        leakage.with_wells(text, "colpitts_core", {"vdd": [leakage.Well(("vdd",), 200.0, 60.0, (0, 0))]})


def test_the_command_fails_without_its_extraction(build, tmp_path):
    report = tmp_path / "leakage.rst"
    gds = draw(tmp_path / "colpitts.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")], cell="colpitts")
    arguments = [str(DESIGN), "--build", str(build), "--report", str(report)]
    assert leakage.main([*arguments, "--extracted", str(tmp_path / "none.spice"), "--gds", str(gds)]) == 1
    assert leakage.main([*arguments, "--extracted", str(CASES / "no_devices.spice"), "--gds", str(gds)]) == 1
    assert leakage.main([*arguments, "--extracted", str(CASES / "block.spice")]) == 1
    assert not report.exists()


# WELLS
def draw(path, shapes, cell="well"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell)
    for layer, item in shapes:
        shape = kdb.DText(item[0], item[1], item[2]) if isinstance(item[0], str) else kdb.DBox(*item)
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def well(x0, y0, x1, y1):
    return [(tech.NWELL, (x0, y0, x1, y1))]


def tie(x, y, net, layer=tech.METAL1, text=tech.METAL1_TEXT):
    """An ntap in the well, with a contact, Metal1 and a label."""
    return [(tech.ACTIV, (x, y, x + 2, y + 2)), (tech.CONT, (x + 0.92, y + 0.92, x + 1.08, y + 1.08)),
            (layer, (x, y, x + 2, y + 2)), (text, (net, x + 1, y + 1))]


def test_one_well_on_vdd(tmp_path):
    gds = draw(tmp_path / "one.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")])
    assert leakage.wells(gds) == [leakage.Well(("vdd",), pytest.approx(200.0), pytest.approx(60.0), (0, 0))]


def test_overlapping_wells_are_merged_and_a_ring_counts_its_hole(tmp_path):
    ring = [(tech.NWELL, box) for box in ((30, 0, 50, 5), (30, 15, 50, 20), (30, 5, 35, 15), (45, 5, 50, 15))]
    gds = draw(tmp_path / "two.gds", [*well(0, 0, 10, 10), *well(5, 0, 15, 10), *tie(2, 2, "vdd"),
                                      *ring, *tie(31, 1, "vdd")])
    found = leakage.wells(gds)
    assert [(item.area, item.perimeter) for item in found] == [(pytest.approx(150.0), pytest.approx(50.0)),
                                                               (pytest.approx(300.0), pytest.approx(120.0))]


def test_a_pmos_diffusion_in_the_well_is_not_its_tie(tmp_path):
    pmos = [(tech.ACTIV, (10, 2, 14, 4)), (tech.PSD, (9.5, 1.5, 14.5, 4.5)),
            (tech.CONT, (10.92, 2.92, 11.08, 3.08)), (tech.METAL1, (10, 2, 14, 4)),
            (tech.METAL1_TEXT, ("out", 12, 3))]
    gds = draw(tmp_path / "pmos.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd"), *pmos])
    assert [item.labels for item in leakage.wells(gds)] == [("vdd",)]


def test_the_tie_is_traced_up_the_stack_and_not_through_a_mim(tmp_path):
    spot = (2.5, 2.5, 3.5, 3.5)
    stack = [(layer, spot) for layer in (tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3, tech.VIA3, tech.METAL4,
                                         tech.VIA4, tech.METAL5)]
    stack += [(tech.METAL5, (2, 2, 12, 12)), (tech.METAL5_TEXT, ("vdd", 3, 3))]
    mim = [(tech.MIM, (5, 5, 10, 10)), (tech.TOPVIA1, (7, 7, 7.42, 7.42)), (tech.TOPMETAL1, (5, 5, 10, 10)),
           (tech.TOPMETAL1_TEXT, ("vss", 7.5, 7.5))]
    gds = draw(tmp_path / "stack.gds", [*well(0, 0, 20, 20), *tie(2, 2, "inner"), *stack, *mim])
    assert [item.labels for item in leakage.wells(gds)] == [("inner", "vdd")]
    assert list(leakage.supply_wells(leakage.wells(gds))["vdd"]) == leakage.wells(gds)


def test_a_cell_without_nwell_has_no_wells(tmp_path):
    gds = draw(tmp_path / "flat.gds", [*tie(2, 2, "vss")])
    assert leakage.wells(gds) == []
    assert leakage.wells_ua(leakage.supply_wells([]), leakage.Density(1e-12, 1e-12)) == 0


def primitive(name):
    kit, cells = read_design(PRIMITIVES)
    entry = next(entry for entry in cells if entry.get("name") == name)
    args = {key: value for key, value in entry.items() if key != "kind" and key not in SHARED_KEYS}
    return KINDS[entry["kind"]](kit=kit, **args)


def test_mirror_wells_on_vdd(tmp_path, kit_cache):
    primitive("mirror_ptat").write(tmp_path)
    gds = tmp_path / "gds" / "mirror_ptat.gds"
    found = leakage.supply_wells(leakage.wells(gds))
    assert found["vcc"] == [] and len(found["vdd"]) == 2

    # Area and perimeter of the merged NWell from gdstk, apart from KLayout
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == "mirror_ptat")
    drawn = cell.get_polygons(layer=tech.NWELL[0], datatype=tech.NWELL[1])
    merged = gdstk.boolean(drawn, [], "or")
    assert sum(item.area for item in found["vdd"]) == pytest.approx(sum(poly.area() for poly in merged), rel=1e-9)
    assert sum(item.perimeter for item in found["vdd"]) == pytest.approx(sum(map(outline, merged)), rel=1e-9)


def outline(polygon):
    """Perimeter of a Manhattan gdstk polygon without the cut that joins a hole to its outside."""
    # The cut runs both ways along the same line, so every edge is split at each vertex
    # coordinate and pieces drawn in both directions cancel.
    points = [tuple(point) for point in polygon.points.round(6)]
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    pieces = {}
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        assert x0 == x1 or y0 == y1
        if y0 == y1:
            stops = [x for x in xs if min(x0, x1) <= x <= max(x0, x1)]
            keys = [((a, y0), (b, y0)) for a, b in zip(stops, stops[1:])]
        else:
            stops = [y for y in ys if min(y0, y1) <= y <= max(y0, y1)]
            keys = [((x0, a), (x0, b)) for a, b in zip(stops, stops[1:])]
        sign = 1 if (x1, y1) > (x0, y0) else -1
        for key in keys:
            pieces[key] = pieces.get(key, 0) + sign
    return sum(math.dist(*key) for key, count in pieces.items() if count)


@pytest.mark.parametrize("shapes,message", [
    ([*well(0, 0, 20, 10)], "on no labelled net"),
    ([*well(0, 0, 20, 10), *tie(2, 2, "out")], "not on exactly one of vdd, vcc"),
    ([*well(0, 0, 20, 10), *tie(2, 2, "vdd"), *tie(6, 2, "vcc")], "not on exactly one of vdd, vcc"),
    ([*well(0, 0, 20, 10), *tie(2, 2, "vdd"), *tie(6, 2, "vss")], "tied to vss"),
])
def test_a_well_off_the_supplies_fails(tmp_path, shapes, message):
    gds = draw(tmp_path / "off.gds", shapes)
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.supply_wells(leakage.wells(gds))


def test_a_layer_map_without_nwell_fails(tmp_path):
    gds = draw(tmp_path / "one.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")])
    layers = {name: layer for name, layer in leakage.LAYERS.items() if name != "nwell"}
    with pytest.raises(leakage.LeakageError, match="layer map has no nwell"):
        leakage.wells(gds, layers=layers)


def test_a_layer_map_that_finds_nothing_fails(tmp_path):
    gds = draw(tmp_path / "one.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")])
    layers = {name: (number + 200, datatype) for name, (number, datatype) in leakage.LAYERS.items()}
    with pytest.raises(leakage.LeakageError, match="nothing on the layers"):
        leakage.wells(gds, layers=layers)


def test_an_unreadable_or_missing_layout_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(leakage.LeakageError, match="cannot read"):
        leakage.wells(garbage)
    with pytest.raises(leakage.LeakageError, match="no layout"):
        leakage.wells(tmp_path / "none.gds")
    gds = draw(tmp_path / "one.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")])
    with pytest.raises(leakage.LeakageError, match="no cell colpitts"):
        leakage.wells(gds, "colpitts")


def test_an_empty_cell_fails(tmp_path):
    gds = draw(tmp_path / "empty.gds", [])
    with pytest.raises(leakage.LeakageError, match="empty"):
        leakage.wells(gds)


# DIODE
def test_diode_current_is_area_and_edge_times_their_densities():
    density = leakage.Density(area=1e-12, perimeter=2e-12)
    assert leakage.diode_ua(200.0, 60.0, density) == pytest.approx(3.2e-4)
    with pytest.raises(leakage.LeakageError, match="no size"):
        leakage.diode_ua(-1.0, 60.0, density)


def test_a_well_diode_against_the_kit_model_card_at_27_c(tmp_path):
    # At 27 C (the model's tnom) the reverse current is the saturation current. ddnwpsub gives its
    # bottom diode (dsub_mod, is) the area in um2, and its edge diode (dsubedge0_mod, is and jsw)
    # the perimeter in um as both area and pj.
    area_is, edge_is, edge_jsw = 4.052e-18, 4.052e-18, 17.26e-18
    gds = draw(tmp_path / "one.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vdd")])
    (found,) = leakage.wells(gds)
    expected = (200.0 * area_is + 60.0 * (edge_is + edge_jsw)) * 1e6
    density = leakage.well_density(ngspice.corner_named(leakage.LIMITS, "tt"), tmp_path, temp=27)
    assert leakage.diode_ua(found.area, found.perimeter, density) == pytest.approx(expected, rel=0.01)


def test_the_diode_densities_at_125_c(tmp_path):
    density = leakage.well_density(ngspice.corner_named(leakage.LIMITS, "slow_hot"), tmp_path)
    assert 1e-13 < density.area < 1e-11 and 1e-12 < density.perimeter < 1e-10
    assert density.perimeter > density.area


def test_a_well_in_the_block_draws_what_its_listed_path_says(build, tmp_path):
    corner = ngspice.corner_named(leakage.LIMITS, "fast_cold")
    schematic = build / "spice" / "colpitts.spice"
    found = {"vdd": [leakage.Well(("vdd",), 5000.0, 1000.0, (0, 0))], "vcc": []}
    netlist = tmp_path / "colpitts.spice"
    netlist.write_text(leakage.with_wells(schematic.read_text(), "colpitts", found))
    models = build / "models" / "inductor3.spice"
    bare = leakage.run(leakage.Job(corner), [models, schematic], tmp_path / "bare")
    welled = leakage.run(leakage.Job(corner, extracted=True), [models, netlist], tmp_path / "wells")
    density = leakage.well_density(corner, tmp_path)
    assert welled - bare == pytest.approx(leakage.wells_ua(found, density), rel=0.01)
    assert leakage.wells_ua(found, density) > 0.005


def test_a_missing_build_fails_the_extracted_study(tmp_path):
    with pytest.raises(leakage.LeakageError, match="build the design first"):
        leakage.leakage_extracted(CASES / "block.spice", tmp_path / "colpitts.gds", build=tmp_path)


def test_a_failed_extracted_run_fails(build, tmp_path):
    corner = ngspice.corner_named(leakage.LIMITS, "tt")
    includes = [build / "models" / "inductor3.spice", CASES / "unknown_model.spice"]
    with pytest.raises(ngspice.NgspiceError):
        leakage.run(leakage.Job(corner, extracted=True), includes, tmp_path)


def test_the_command_writes_the_extracted_columns(build, tmp_path):
    report = tmp_path / "leakage.rst"
    gds = draw(tmp_path / "core.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vcc")], cell="colpitts_core")
    assert leakage.main([str(DESIGN), "--build", str(build), "--report", str(report),
                         "--extracted", str(CASES / "core.spice"), "--gds", str(gds), "--cell", "colpitts_core"]) == 0
    text = report.read_text()
    assert text.startswith(".. Generated by python -m caplib.leakage ")
    assert "--cell colpitts_core; do not edit." in text.splitlines()[0]
    assert "     - fast_cold, extracted (nA)" in text
    assert "   * - NWell to substrate diodes (1 wells)" in text
    assert "   * - ``vcc``, 1 wells, 200 um2, 60 um (nA)" in text
    netlist = (build / "leakage" / "extracted" / "colpitts.spice").read_text()
    assert "Xnwell1 vcc vss ddnwpsub ab=200p pb=60u" in netlist


def test_an_extraction_that_leaks_apart_from_its_paths_fails(build, tmp_path, capsys):
    report = tmp_path / "leakage.rst"
    gds = draw(tmp_path / "core.gds", [*well(0, 0, 20, 10), *tie(2, 2, "vcc")], cell="colpitts_core")
    assert leakage.main([str(DESIGN), "--build", str(build), "--report", str(report), "--extracted",
                         str(CASES / "core_open_tank.spice"), "--gds", str(gds), "--cell", "colpitts_core"]) == 1
    assert "apart (at most 10 %)" in capsys.readouterr().err
    assert not report.exists()
