from pathlib import Path

import gdstk
import pytest

from caplib import build, kit, rings, tech
from caplib.primitives import hbt_pair as module
from caplib.primitives.hbt_pair import hbt_pair

CASES = Path(__file__).parent / "cases" / "hbt_pair"
PORTS = ["c1", "b1", "e1", "c2", "b2", "e2", "vss"]
PIN_LAYERS = {"c": tech.METAL2, "b": tech.METAL2, "e": tech.METAL3, "v": tech.METAL1}
TEXT_LAYERS = {tech.METAL2: tech.METAL2_TEXT, tech.METAL3: tech.METAL3_TEXT, tech.METAL1: tech.METAL1_TEXT}


@pytest.fixture(scope="module")
def pair():
    return hbt_pair("pair", emitters=2, emitter_length=0.9, spacing=0.21, dummies=1)


def written(view, folder):
    view.write(folder)
    return folder / "gds" / f"{view.name}.gds"


def mirrored(polygons, twice_centre):
    """Each polygon as (layer, datatype, sorted points), optionally mirrored about x = twice_centre / 2."""
    found = set()
    for polygon in polygons:
        points = [(round(twice_centre - x if twice_centre is not None else x, 4), round(y, 4))
                  for x, y in polygon.points]
        found.add((polygon.layer, polygon.datatype, tuple(sorted(points))))
    return found


# PORTS AND PINS
def test_ports_and_pins_labelled_in_top_cell(pair):
    assert pair.ports == PORTS
    assert [pin.name for pin in pair.pins] == PORTS

    for pin in pair.pins:
        assert pin.layer == PIN_LAYERS[pin.name[0]], pin.name
        text_layer = TEXT_LAYERS[pin.layer]
        labels = [label for label in pair.cell.labels
                  if label.text == pin.name and (label.layer, label.texttype) == text_layer]
        assert len(labels) == 1, pin.name
        origin = labels[0].origin
        x0, y0, x1, y1 = pin.box
        assert x0 < origin[0] < x1 and y0 < origin[1] < y1
        assert all(tech.on_grid(value) for value in origin)

        # The label sits on drawn metal of its own layer.
        metal = pair.cell.get_polygons(layer=pin.layer[0], datatype=pin.layer[1])
        assert any(polygon.contain(origin) for polygon in metal), pin.name


def test_terminals_leave_the_ring(pair):
    ring = pair.rings[0]
    for pin in pair.pins:
        if pin.name == "vss":
            continue
        x0, y0, x1, y1 = pin.box
        assert y0 >= ring.outer[3] or y1 <= ring.outer[1], pin.name


def test_collectors_up_bases_and_emitters_down(pair):
    boxes = {pin.name: pin.box for pin in pair.pins}
    centre = pair.params["centre_x"]
    for side in "12":
        assert boxes["c" + side][1] > 0 > boxes["b" + side][3]
        assert boxes["e" + side][3] < 0
    assert boxes["c1"][2] < centre < boxes["c2"][0]


# SYMMETRY
def test_active_devices_mirror_about_the_centre(pair):
    twice_centre = 2 * pair.params["centre_x"]
    devices = {device["role"]: device for device in pair.params["devices"] if device["role"] != "dummy"}
    assert not devices["Q1"]["mirrored"] and devices["Q2"]["mirrored"]
    assert devices["Q1"]["origin"][1] == devices["Q2"]["origin"][1]
    assert devices["Q1"]["origin"][0] + devices["Q2"]["origin"][0] == pytest.approx(twice_centre, abs=1e-6)

    references = [reference for reference in pair.cell.references if reference.cell.name.startswith("npn13G2_")]
    assert len(references) == 4
    by_origin = {round(reference.origin[0], 4): reference for reference in references}
    first = by_origin[round(devices["Q1"]["origin"][0], 4)]
    second = by_origin[round(devices["Q2"]["origin"][0], 4)]
    assert first.cell is second.cell
    assert mirrored(first.get_polygons(), twice_centre) == mirrored(second.get_polygons(), None)


def test_whole_drawing_mirrors_about_the_centre(pair):
    twice_centre = 2 * pair.params["centre_x"]
    skipped = {tech.METAL1_PIN, tech.METAL2_PIN, tech.METAL3_PIN}
    polygons = [polygon for polygon in pair.cell.get_polygons()
                if (polygon.layer, polygon.datatype) not in skipped]
    assert mirrored(polygons, twice_centre) == mirrored(polygons, None)


def test_dummies_at_both_ends():
    view = hbt_pair("pair_two", emitters=1, dummies=2, spacing=0.71)
    roles = [device["role"] for device in sorted(view.params["devices"], key=lambda device: device["origin"][0])]
    assert roles == ["dummy", "dummy", "Q1", "Q2", "dummy", "dummy"]


# NETLIST
def test_netlist_dummies_on_vss(pair):
    lines = [line.split() for line in pair.netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "pair", *PORTS]
    assert lines[-1] == [".ends", "pair"]
    devices = {line[0]: line for line in lines[1:-1]}
    size = ["npn13G2", "Nx=2", "le=0.9u", "we=0.07u"]
    assert devices["XQ1"] == ["XQ1", "c1", "b1", "e1", "vss", *size]
    assert devices["XQ2"] == ["XQ2", "c2", "b2", "e2", "vss", *size]
    dummies = [line for name, line in devices.items() if name.startswith("XD")]
    assert len(dummies) == 2
    for line in dummies:
        assert line[1:5] == ["vss"] * 4
        assert line[5:] == size


def test_netlist_without_self_heating_switches_it_off_on_every_device():
    view = hbt_pair("pair_cool", emitters=2, dummies=1, self_heating=False)
    devices = [line.split() for line in view.netlist.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    assert all(line[-1] == "selft=0" for line in devices)
    assert "selft" not in hbt_pair("pair_warm", emitters=2, dummies=1).netlist


def test_netlist_counts_every_dummy():
    view = hbt_pair("pair_none", emitters=1, dummies=0)
    assert "XD" not in view.netlist
    assert len([device for device in view.params["devices"] if device["role"] == "dummy"]) == 0


# RING
def test_ring_closed_around_the_devices(pair, tmp_path):
    gds = written(pair, tmp_path)
    ring = pair.rings[0]
    assert (ring.kind, ring.net) == ("ptap", "vss")

    devices = [reference.bounding_box() for reference in pair.cell.references
               if reference.cell.name.startswith("npn13G2_")]
    box = (min(low[0] for low, _ in devices), min(low[1] for low, _ in devices),
           max(high[0] for _, high in devices), max(high[1] for _, high in devices))
    assert ring.inner[0] < box[0] and box[2] < ring.inner[2]
    verdict = rings.ring_closed(gds, pair.name, box, layers=(tech.ACTIV, tech.PSD, tech.METAL1))
    assert verdict.closed, verdict.layers

    layout = rings.read_layout(gds)
    cell = rings.find_cell(layout, pair.name, gds)
    found = rings.check_requirement(layout, cell, rings.Requirement("substrate", "ptap", "vss", ["npn13G2_*"]))
    assert found.closed, [layer.detail for layer in found.layers]


def test_devices_kept_as_kit_cells(pair):
    names = {reference.cell.name for reference in pair.cell.references}
    assert any(name.startswith("npn13G2_") for name in names)
    assert f"{pair.name}_ring" in names


# LIMITS
@pytest.mark.parametrize("arguments,rule", [
    ({"emitters": 0}, "1 to 10"),
    ({"emitters": 11}, "1 to 10"),
    ({"emitter_length": 0.895}, "0.07 um by 0.9 um"),
    ({"emitter_length": 0.905}, "0.07 um by 0.9 um"),
    ({"spacing": 0.205}, r"Act\.b"),
    ({"spacing": 0.405}, r"pSD\.b"),
    ({"spacing": 0.705}, r"pSD\.b"),
    ({"dummies": -1}, "negative"),
    ({"ring_width": 0.295}, r"Cnt\.a"),
])
def test_refused_past_each_limit(arguments, rule):
    with pytest.raises(ValueError, match=rule):
        hbt_pair("pair", **{"emitters": 1, **arguments})


@pytest.mark.parametrize("arguments", [
    {"emitters": 1},
    {"emitters": 10},
    {"emitter_length": 0.9},
    {"spacing": 0.21},
    {"spacing": 0.4},
    {"spacing": 0.71},
    {"dummies": 0},
    {"ring_width": 0.3},
])
def test_accepted_just_inside_each_limit(arguments):
    view = hbt_pair("pair", **{"emitters": 1, **arguments})
    assert view.ports == PORTS


# GARBLED INPUT
@pytest.mark.parametrize("arguments,match", [
    ({"emitters": "two"}, "whole number"),
    ({"emitters": 2.0}, "whole number"),
    ({"emitters": True}, "whole number"),
    ({"emitter_length": "0.9u"}, "must be a number"),
    ({"emitter_length": float("nan")}, "finite"),
    ({"spacing": "0.21"}, "must be a number"),
    ({"spacing": 0.2123}, "grid"),
    ({"dummies": 1.5}, "whole number"),
    ({"dummies": None}, "whole number"),
    ({"name": "hbt pair"}, "plain identifier"),
    ({"kit": "nokit"}, "nokit"),
    ({"self_heating": "false"}, "true or false"),
    ({"self_heating": 0}, "true or false"),
])
def test_garbled_parameters(arguments, match):
    call = {"name": "pair", "emitters": 1, **arguments}
    with pytest.raises(ValueError, match=match):
        hbt_pair(**call)


def test_garbled_design_file():
    with pytest.raises(build.DesignError) as error:
        build.views(CASES / "garbled.toml")
    lines = error.value.refusals
    assert len(lines) == 2
    assert "'pair_words'" in lines[0] and "whole number" in lines[0]
    assert "'pair_extra'" in lines[1] and "unknown key fingers" in lines[1]


def test_core_that_is_no_npn13G2():
    with pytest.raises(kit.KitError, match="not drawn as the npn13G2 PCell"):
        module.Core(gdstk.Cell("npn13G2_empty"))


def test_pins_mirror_about_the_centre(pair):
    twice_centre = 2 * pair.params["centre_x"]
    boxes = {pin.name: pin.box for pin in pair.pins}
    for terminal in "cbe":
        x0, y0, x1, y1 = boxes[terminal + "1"]
        assert boxes[terminal + "2"] == pytest.approx((twice_centre - x1, y0, twice_centre - x0, y1), abs=1e-6)
