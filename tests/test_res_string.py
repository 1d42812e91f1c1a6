import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from caplib import build, tech
from caplib import ngspice as spice
from caplib.primitives import res_string as rs

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "primitives" / "res_dc.sp"
CASES = Path(__file__).parent / "cases" / "res_string"


# HAND CALCULATION
def test_generator_value_against_hand_calculation():
    # res_100k: 10 segments of 38.65 um by 1 um; the model widens the body by 6 nm twice
    # and adds 35e-6 Ohm m / 1 um = 35 Ohm at each head
    segment = 260 * 38.65 / 1.012 + 2 * 35.0
    assert rs.segment_resistance(1.0, 38.65) == pytest.approx(segment, rel=1e-9)
    assert rs.string_resistance(1.0, 38.65, 10, "series") == pytest.approx(10 * segment, rel=1e-9)
    assert rs.string_resistance(2.0, 5.0, 4, "parallel") == pytest.approx((260 * 5 / 2.012 + 35.0) / 4,
                                                                         rel=1e-9)


def test_params_carry_the_value(tmp_path):
    view = rs.res_string("hand", 1.0, 38.65, 10)
    assert view.params["resistance_ohm"] == pytest.approx(10 * (260 * 38.65 / 1.012 + 70.0), rel=1e-9)
    assert view.params["head_ohm"] == pytest.approx(35.0)
    view.write(tmp_path)
    written = json.loads((tmp_path / "pins" / "hand.json").read_text())
    assert written["params"]["resistance_ohm"] == pytest.approx(view.params["resistance_ohm"], rel=1e-12)


# SCHEMATIC SIMULATION
def ngspice(folder, deck):
    """The deck at tt with the kit's models and the cells in folder/cells.spice; run.log holds its output."""
    corner = spice.corner_named(ROOT / "signoff" / "primitives.limits.toml", "tt")
    output = spice.run(spice.compose(deck, corner, [folder / "cells.spice"]), folder)
    return {name: values[-1] for name, values in spice.figures(output).items()}


def test_res_dc_schematic_against_hand_calculation(tmp_path):
    design = tomllib.loads((ROOT / "designs" / "primitives.toml").read_text())
    entry = next(cell for cell in design["cell"] if cell["name"] == "res_100k")
    string = rs.res_string(**{key: value for key, value in entry.items() if key not in ("kind", "ring")})
    assert (string.params["width"], string.params["length"], string.params["segments"]) == (1.0, 38.65, 10)
    (tmp_path / "cells.spice").write_text(string.netlist)
    figures = ngspice(tmp_path, DECK.read_text())

    hand = 10 * (260 * 38.65 / 1.012 + 2 * 35.0)
    assert set(figures) == {"r_ohm"}
    assert figures["r_ohm"] == pytest.approx(hand, rel=0.03)

    # the post script on the same run
    string.write_pins(tmp_path / "res_100k.json")
    result = subprocess.run([sys.executable, "-m", "caplib.res_dc", str(tmp_path / "res_100k.json"),
                             str(tmp_path / "run.log")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    error = float(re.fullmatch(r"error_pct = (\S+)\n", result.stdout).group(1))
    assert error == pytest.approx(abs(figures["r_ohm"] - hand) / hand * 100, abs=1e-3)


def test_parallel_string_against_hand_calculation(tmp_path):
    view = rs.res_string("par", 2.0, 5.0, 4, connection="parallel")
    (tmp_path / "cells.spice").write_text(view.netlist)
    deck = DECK.read_text().replace("res_100k", "par")
    figures = ngspice(tmp_path, deck)
    assert figures["r_ohm"] == pytest.approx((260 * 5 / 2.012 + 35.0) / 4, rel=0.03)


# NETLIST
def test_series_netlist_chains_segments_and_shorts_dummies():
    view = rs.res_string("chain", 0.5, 2.0, 3, dummies=1, net="sub")
    lines = [line for line in view.netlist.splitlines() if line.startswith("X")]
    device = "rppd w=0.5u l=2u m=1 b=0"
    assert lines == [f"XR1 a n1 sub {device}", f"XR2 n1 n2 sub {device}", f"XR3 n2 b sub {device}",
                     f"XD1 sub sub sub {device}", f"XD2 sub sub sub {device}"]
    assert view.ports == ["a", "b", "sub"]


def test_parallel_netlist_joins_both_ends():
    view = rs.res_string("bank", 0.5, 2.0, 2, connection="parallel", dummies=0)
    lines = [line for line in view.netlist.splitlines() if line.startswith("X")]
    assert lines == ["XR1 a b vss rppd w=0.5u l=2u m=1 b=0", "XR2 a b vss rppd w=0.5u l=2u m=1 b=0"]


# LAYOUT
def metal_nets(view, tmp_path):
    """Each net on Metal1, Via1 and Metal2: its labels and the x of its resistor head contacts."""
    view.write_gds(tmp_path / f"{view.name}.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / f"{view.name}.gds"))
    top = layout.cell(view.name)
    top.flatten(-1, True)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal1, via1, metal2 = (netlist.make_layer(layout.layer(*layer)) for layer in (tech.METAL1, (19, 0), (10, 0)))
    netlist.connect(metal1)
    netlist.connect(metal1, via1)
    netlist.connect(via1, metal2)
    netlist.connect(metal2)
    netlist.extract_netlist()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    heads = region(tech.CONT).interacting(region(tech.GATPOLY))
    nets = {}
    for box in (contact.bbox() for contact in heads.each()):
        net = netlist.probe_net(metal1, box.center())
        nets.setdefault(net.cluster_id, (set(), []))[1].append(round(box.center().x * layout.dbu, 3))
    for shape in top.shapes(layout.layer(*tech.METAL1_TEXT)).each():
        net = netlist.probe_net(metal1, db.Point(shape.text.x, shape.text.y))
        nets.setdefault(net.cluster_id, (set(), []))[0].add(shape.text.string)
    return [(sorted(names), sorted(centres)) for names, centres in nets.values()]


def test_series_string_wiring(tmp_path):
    view = rs.res_string("chain", 0.5, 2.0, 3, dummies=1)
    pitch = 0.5 + 0.4 + rs.DEFAULT_SPACE
    nets = metal_nets(view, tmp_path)
    by_label = {tuple(names): centres for names, centres in nets if names}
    assert set(by_label) == {("a",), ("b",), ("vss",)}
    assert len(by_label[("a",)]) == 1 and len(by_label[("b",)]) == 1
    assert len(by_label[("vss",)]) == 4                 # two heads of each dummy, and the ring
    inner = [centres for names, centres in nets if not names]
    assert len(inner) == 2
    for centres in inner:
        assert len(centres) == 2 and centres[1] - centres[0] == pytest.approx(pitch)

    # three segments end on top, so b sits at the far end from a
    assert by_label[("b",)][0] - by_label[("a",)][0] == pytest.approx(2 * pitch)


def test_parallel_string_wiring(tmp_path):
    view = rs.res_string("bank", 0.5, 2.0, 4, connection="parallel", dummies=2)
    nets = metal_nets(view, tmp_path)
    assert sorted((names, len(centres)) for names, centres in nets) == [(["a"], 4), (["b"], 4), (["vss"], 8)]


def test_segments_are_placed_kit_cells(tmp_path):
    view = rs.res_string("row", 0.5, 2.0, 3, dummies=2)
    placed = [reference.cell.name for reference in view.cell.references]
    assert sum(name.startswith("rppd_") for name in placed) == 7
    assert len(set(name for name in placed if name.startswith("rppd_"))) == 1
    labels = sorted(label.text for label in view.cell.labels
                    if (label.layer, label.texttype) == tech.METAL1_TEXT)
    assert labels == ["a", "b", "vss"]
    for label in view.cell.labels:
        assert all(tech.on_grid(value) for value in label.origin)


def test_even_series_string_ends_at_the_bottom(tmp_path):
    view = rs.res_string("even", 0.5, 2.0, 2, dummies=0)
    a, b = (next(pin for pin in view.pins if pin.name == name) for name in ("a", "b"))
    assert a.box[1] == b.box[1]


# REFUSALS
@pytest.mark.parametrize("change,match", [
    ({"width": 0.495}, "Rppd.a"),
    ({"length": 0.495}, "Rppd.e"),
    ({"space": 0.415}, "Sal.b"),
    ({"width": 1000.005}, "PCell's limit"),
    ({"length": 1000.005}, "PCell's limit"),
    ({"width": 0.5025}, "grid"),
    ({"segments": 0}, "segments must be 1 or more"),
    ({"segments": 2.0}, "segments must be a whole number"),
    ({"dummies": -1}, "dummies must be 0 or more"),
    ({"dummies": True}, "dummies must be a whole number"),
    ({"connection": "serial"}, "connection must be one of series, parallel"),
    ({"net": "b"}, "one of the string's ends"),
    ({"net": "v ss"}, "plain identifier"),
    ({"width": "1u"}, "width must be a number"),
    ({"kit": "nokit"}, "not supported"),
])
def test_refusals(change, match):
    args = {"name": "bad", "width": 0.5, "length": 2.0, "segments": 2, **change}
    with pytest.raises(ValueError, match=match):
        rs.res_string(**args)


def test_limits_themselves_are_drawn():
    view = rs.res_string("least", 0.5, 0.5, 1, space=0.42, dummies=1)
    assert view.params["resistance_ohm"] == pytest.approx(260 * 0.5 / 0.512 + 140.0)


def test_design_file_refuses_a_bad_string():
    with pytest.raises(build.DesignError, match="Rppd.a"):
        build.views(CASES / "narrow.toml")


# POST SCRIPT
def post(tmp_path, pins_text, log_text, *, folder=None):
    pins = tmp_path / "pins.json"
    log = tmp_path / "run.log"
    if pins_text is not None:
        pins.write_text(pins_text)
    if log_text is not None:
        log.write_text(log_text)
    args = [sys.executable, "-m", "caplib.res_dc", str(pins)] + ([] if folder else [str(log)])
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env=env)


PINS = '{"cell": "s", "params": {"resistance_ohm": 100000.0}}'


@pytest.mark.parametrize("measured,expected", [("125000", 25.0), ("75000", 25.0), ("102100", 2.1),
                                               ("1.0e5", 0.0)])
def test_post_error_in_both_directions(tmp_path, measured, expected):
    result = post(tmp_path, PINS, f"Circuit: x\nr_ohm = {measured}\nNote: done\n")
    assert result.returncode == 0, result.stderr
    assert float(re.fullmatch(r"error_pct = (\S+)\n", result.stdout).group(1)) == pytest.approx(expected)


def test_post_reads_the_signoff_folder(tmp_path):
    result = post(tmp_path, PINS, "r_ohm = 98000\n", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "error_pct = 2\n"


@pytest.mark.parametrize("pins,log,match", [
    (None, "r_ohm = 1e5\n", "cannot be read"),
    ("{not json", "r_ohm = 1e5\n", "not valid JSON"),
    ('{"params": {}}', "r_ohm = 1e5\n", "no params.resistance_ohm"),
    ('[1, 2]', "r_ohm = 1e5\n", "no params.resistance_ohm"),
    ('{"params": {"resistance_ohm": -5}}', "r_ohm = 1e5\n", "positive"),
    ('{"params": {"resistance_ohm": "1e5"}}', "r_ohm = 1e5\n", "positive"),
    (PINS, None, "cannot be read"),
    (PINS, "Error: no such vector vdrive\n", "found 0"),
    (PINS, "r_ohm = 1e5\nr_ohm = 2e5\n", "found 2"),
    (PINS, "r_ohm = 1e5x\n", "not a number"),
    (PINS, "r_ohm = nan\n", "positive"),
    (PINS, "r_ohm = -1e5\n", "positive"),
    (PINS, "r_ohm = 0\n", "positive"),
])
def test_post_refuses_bad_input(tmp_path, pins, log, match):
    result = post(tmp_path, pins, log)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
    assert match in result.stderr


def test_post_without_log_or_folder_fails(tmp_path):
    (tmp_path / "pins.json").write_text(PINS)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "caplib.res_dc", str(tmp_path / "pins.json")],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0 and result.stdout == ""
