import klayout.db as db
import pytest

from caplib import rings, tech
from caplib.primitives.guard_ring import guard_ring

BOX = (0.0, 0.0, 20.0, 10.0)


@pytest.fixture
def ring_gds(tmp_path):
    view = guard_ring("ring", BOX, kind="ptap")
    view.write(tmp_path)
    return tmp_path / "gds" / "ring.gds"


def edited(source, target, layers, cut=None, add=None):
    """Copy a GDS, cutting a box out of (or adding one to) the given layers."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    for layer in layers:
        index = layout.layer(*layer)
        region = db.Region(cell.begin_shapes_rec(index))
        for box, keep in ((cut, False), (add, True)):
            if box:
                shape = db.Region(db.DBox(*box).to_itype(layout.dbu))
                region = region + shape if keep else region - shape
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    layout.write(str(target))
    return target


# LOOPS AND VERDICTS

def test_gap_is_open(ring_gds, tmp_path):
    gapped = edited(ring_gds, tmp_path / "gap.gds", [tech.ACTIV, tech.METAL1], cut=(20.0, 4.0, 20.3, 4.5))

    verdict = rings.ring_closed(gapped, "ring", BOX)
    assert not verdict.closed
    assert [layer.status for layer in verdict.layers] == ["open", "open"]
    assert rings.layer_loops(gapped, "ring", tech.ACTIV).loops == []


@pytest.mark.parametrize("cut_layer,statuses", [
    (tech.ACTIV, ["open", "closed"]),
    (tech.METAL1, ["closed", "open"]),
])
def test_one_layer_open(ring_gds, tmp_path, cut_layer, statuses):
    gapped = edited(ring_gds, tmp_path / "gap.gds", [cut_layer], cut=(-0.3, 4.0, 0.0, 4.5))
    verdict = rings.ring_closed(gapped, "ring", BOX)
    assert [layer.status for layer in verdict.layers] == statuses
    assert not verdict.closed


@pytest.mark.parametrize("box", [(0.0, 0.0, 20.0, 10.005), (-0.005, 0.0, 20.0, 10.0), (30.0, 0.0, 40.0, 10.0)])
def test_wrong_box_not_enclosing(ring_gds, box):
    verdict = rings.ring_closed(ring_gds, "ring", box)
    assert not verdict.closed
    assert {layer.status for layer in verdict.layers} == {"not enclosing"}


def test_smaller_box_inside_is_enclosed(ring_gds):
    assert rings.ring_closed(ring_gds, "ring", (5.0, 2.0, 6.0, 3.0)).closed


def test_bar_across_hole_gives_two_holes(ring_gds, tmp_path):
    barred = edited(ring_gds, tmp_path / "bar.gds", [tech.METAL1], add=(9.0, 0.0, 10.0, 10.0))
    found = rings.layer_loops(barred, "ring", tech.METAL1)
    assert found.holes == [2] and found.loops == []
    assert rings.ring_closed(barred, "ring", (1.0, 1.0, 2.0, 2.0), layers=[tech.METAL1]).closed
    assert rings.ring_closed(barred, "ring", BOX, layers=[tech.METAL1]).layers[0].status == "not enclosing"


def test_second_shape_elsewhere_keeps_the_ring(ring_gds, tmp_path):
    extra = edited(ring_gds, tmp_path / "extra.gds", [tech.ACTIV], add=(40.0, 0.0, 41.0, 1.0))
    found = rings.layer_loops(extra, "ring", tech.ACTIV)
    assert found.polygons == 2 and len(found.loops) == 1
    assert rings.ring_closed(extra, "ring", BOX).closed


def test_shape_inside_the_hole_keeps_the_ring(ring_gds, tmp_path):
    inner = edited(ring_gds, tmp_path / "inner.gds", [tech.ACTIV], add=(5.0, 2.0, 6.0, 3.0))
    assert rings.ring_closed(inner, "ring", BOX).closed


def test_ring_in_two_pieces_is_no_ring(ring_gds, tmp_path):
    halves = edited(ring_gds, tmp_path / "halves.gds", [tech.ACTIV], cut=(-1.0, 4.0, 21.0, 4.5))
    assert rings.ring_closed(halves, "ring", BOX).layers[0].status == "missing"


# INPUTS THAT CANNOT BE JUDGED

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        rings.ring_closed(tmp_path / "none.gds", "ring", BOX)
    with pytest.raises(FileNotFoundError):
        rings.layer_loops(tmp_path / "none.gds", "ring", tech.ACTIV)


def test_missing_cell(ring_gds):
    with pytest.raises(rings.RingCheckError, match="not in"):
        rings.ring_closed(ring_gds, "other", BOX)


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\xff\xff\xff"])
def test_garbled_file(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    with pytest.raises(rings.RingCheckError, match="cannot read"):
        rings.ring_closed(garbled, "ring", BOX)


def test_truncated_file(ring_gds, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(ring_gds.read_bytes()[:1000])
    with pytest.raises(rings.RingCheckError):
        rings.ring_closed(truncated, "ring", BOX)


def test_layer_without_shapes(ring_gds):
    with pytest.raises(rings.RingCheckError, match="no shapes"):
        rings.ring_closed(ring_gds, "ring", BOX, layers=[tech.ACTIV, tech.NWELL])
    with pytest.raises(rings.RingCheckError, match="no shapes"):
        rings.layer_loops(ring_gds, "ring", (99, 0))


@pytest.mark.parametrize("box", [(20.0, 0.0, 0.0, 10.0), (0.0, 0.0, 20.0), (0.0, 0.0, "20", 10.0),
                                 (0.0, 0.0, float("nan"), 10.0)])
def test_garbled_box(ring_gds, box):
    with pytest.raises(rings.RingCheckError):
        rings.ring_closed(ring_gds, "ring", box)


def test_no_layers(ring_gds):
    with pytest.raises(rings.RingCheckError):
        rings.ring_closed(ring_gds, "ring", BOX, layers=[])
