import gdstk
import pytest

from caplib import rings, tech
from caplib.primitives.guard_ring import guard_ring, max_width, min_width

BOX = (0.0, 0.0, 20.0, 10.0)


def build(tmp_path, kind, box=BOX, net="vss", width=None):
    view = guard_ring(f"ring_{kind}", box, kind=kind, width=width, net=net)
    view.write(tmp_path)
    return view, tmp_path / "gds" / f"ring_{kind}.gds"


# CLOSED RINGS

@pytest.mark.parametrize("kind,net", [("ptap", "vss"), ("ntap", "vdd")])
def test_ring_closes_around_box(tmp_path, kind, net):
    view, gds = build(tmp_path, kind, net=net)

    for layer in (tech.ACTIV, tech.METAL1):
        found = rings.layer_loops(gds, view.name, layer)
        assert found.polygons == 1
        assert len(found.loops) == 1
        assert found.loops[0].hole == BOX
        assert found.loops[0].outer == view.rings[0].outer

    verdict = rings.ring_closed(gds, view.name, BOX)
    assert verdict.closed, verdict.layers
    well, inset = (tech.PSD, tech.RULES["pSD.c1"]) if kind == "ptap" else (tech.NWELL, tech.RULES["NW.e"])
    found = rings.layer_loops(gds, view.name, well)
    assert found.holes == [1]
    assert found.loops[0].hole == (inset, inset, 20 - inset, 10 - inset)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_record_netlist_and_label(tmp_path, kind):
    view, gds = build(tmp_path, kind, net="tie")

    ring = view.rings[0]
    width = min_width(kind)
    assert (ring.name, ring.net, ring.kind, ring.inner) == (view.name, "tie", kind, BOX)
    assert ring.outer == (-width, -width, 20 + width, 10 + width)
    assert view.ports == ["tie"]
    lines = [line for line in view.netlist.splitlines() if line and not line.startswith("*")]
    assert lines == [f".subckt {view.name} tie", f".ends {view.name}"]

    cell = gdstk.read_gds(str(gds)).cells[0]
    pins = cell.get_polygons(layer=tech.METAL1_PIN[0], datatype=tech.METAL1_PIN[1])
    labels = cell.get_labels(layer=tech.METAL1_TEXT[0], texttype=tech.METAL1_TEXT[1])
    assert len(pins) == 1
    assert [label.text for label in labels] == ["tie"]
    assert pins[0].contain(labels[0].origin)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_every_point_on_grid(tmp_path, kind):
    _, gds = build(tmp_path, kind, box=(0.005, 0.015, 7.33, 3.115), width=0.335)
    cell = gdstk.read_gds(str(gds)).cells[0]
    points = [point for polygon in cell.polygons for point in polygon.points]
    points += [label.origin for label in cell.labels]
    assert points
    assert all(tech.on_grid(x) and tech.on_grid(y) for x, y in points)


def test_contacts_exact_and_spaced(tmp_path):
    _, gds = build(tmp_path, "ptap", width=0.305)
    cell = gdstk.read_gds(str(gds)).cells[0]
    boxes = sorted(tuple(map(tuple, polygon.bounding_box()))
                   for polygon in cell.get_polygons(layer=tech.CONT[0], datatype=tech.CONT[1]))
    size, space = tech.RULES["Cnt.a"], tech.RULES["Cnt.b"]
    assert all(abs(x1 - x0 - size) < 1e-9 and abs(y1 - y0 - size) < 1e-9 for (x0, y0), (x1, y1) in boxes)
    bottom = sorted(x0 for (x0, y0), _ in boxes if y0 < 0)
    assert min(b - a for a, b in zip(bottom, bottom[1:])) >= size + space - 1e-9


def test_default_width_is_minimum():
    for kind in ("ptap", "ntap"):
        assert guard_ring("r", BOX, kind=kind).params["width"] == min_width(kind) == 0.3


# REFUSALS

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_width_limits(kind):
    guard_ring("r", BOX, kind=kind, width=min_width(kind))
    guard_ring("r", BOX, kind=kind, width=max_width(kind))
    with pytest.raises(ValueError, match=r"Cnt\.c"):
        guard_ring("r", BOX, kind=kind, width=min_width(kind) - tech.GRID)
    with pytest.raises(ValueError, match=r"LU\.d"):
        guard_ring("r", BOX, kind=kind, width=max_width(kind) + tech.GRID)


@pytest.mark.parametrize("kind,good,bad,rule", [
    ("ptap", (0, 0, 0.56, 0.56), (0, 0, 0.555, 0.56), r"pSD\.l"),
    ("ptap", (0, 0, 0.37, 20), (0, 0, 0.365, 20), r"pSD\.b"),
    ("ptap", (0, 0, 20, 0.37), (0, 0, 20, 0.365), r"pSD\.b"),
    ("ntap", (0, 0, 1.1, 20), (0, 0, 1.095, 20), r"NW\.b"),
    ("ntap", (0, 0, 20, 1.1), (0, 0, 20, 1.095), r"NW\.b"),
])
def test_box_limits(kind, good, bad, rule):
    guard_ring("r", good, kind=kind)
    with pytest.raises(ValueError, match=rule):
        guard_ring("r", bad, kind=kind)


@pytest.mark.parametrize("box", [(20, 0, 0, 10), (0, 10, 20, 0), (0, 0, 0, 10), (5, 5, 5, 5)])
def test_inverted_or_empty_box(box):
    with pytest.raises(ValueError, match="empty or inverted"):
        guard_ring("r", box)


@pytest.mark.parametrize("arguments,match", [
    ({"kind": "nwell"}, "unknown guard ring kind"),
    ({"kind": None}, "unknown guard ring kind"),
    ({"width": "1u"}, "must be a number"),
    ({"width": True}, "must be a number"),
    ({"width": float("nan")}, "finite"),
    ({"width": 0.3012}, "grid"),
    ({"box": (0, 0, 20.001, 10)}, "grid"),
    ({"box": (0, 0, "20", 10)}, "must be a number"),
    ({"box": (0, 0, 20)}, "x0, y0, x1, y1"),
    ({"net": "v dd"}, "net"),
    ({"name": ""}, "name"),
    ({"kit": "nokit"}, "nokit"),
])
def test_garbled_parameters(arguments, match):
    call = {"name": "r", "box": BOX, **arguments}
    with pytest.raises(ValueError, match=match):
        guard_ring(**call)
