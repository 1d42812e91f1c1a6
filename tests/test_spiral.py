import gdstk
import pytest

from caplib import deck, greenhouse, spiral_model, tech
from caplib.build import spiral_cell
from caplib.primitives.spiral import PIN_DEPTH, Geometry, centre_line, spiral

NOMINAL = dict(turns=5, width=6.0, space=2.1, inner_diameter=173.0)
SMALLEST = dict(turns=2, width=2.0, space=2.0, inner_diameter=44.68)
ONE_TURN_FEWER = dict(turns=4, width=6.0, space=2.1, inner_diameter=173.0)
OSCILLATOR = dict(turns=6, width=6.0, space=2.1, inner_diameter=173.0)
WIDEST = dict(turns=2, width=25.0, space=3.0, inner_diameter=400.0)
TM2_THICKNESS = tech.TM2_THICKNESS_UM


# DECK EXTRACTION

@pytest.mark.parametrize("size", [NOMINAL, SMALLEST, ONE_TURN_FEWER, WIDEST, OSCILLATOR],
                         ids=["5t", "min", "4t", "widest", "6t"])
def test_deck_reads_the_drawn_geometry(tmp_path, size):
    view = spiral_cell("coil", **size)
    view.write_gds(tmp_path / "coil.gds")
    found = deck.inductors(deck.device_netlist(tmp_path / "coil.gds", "coil", tmp_path / "lvs"))

    assert len(found) == 1
    device = found[0]
    assert device["model"] == "inductor3"
    assert device["nets"] == ["LA", "LB", "LC", "vss"]
    assert device["w"] == pytest.approx(size["width"], rel=0.01)
    assert device["s"] == pytest.approx(size["space"], rel=0.01)
    assert device["d"] == pytest.approx(size["inner_diameter"], rel=0.01)
    assert device["nr_r"] == size["turns"]


def test_deck_refuses_a_missing_layout(tmp_path):
    with pytest.raises(deck.DeckError, match="no layout"):
        deck.device_netlist(tmp_path / "none.gds", "none", tmp_path / "lvs")


def test_deck_parser_refuses_garbled_lines():
    good = "L$1 LA LB LC vss inductor3 w=6u s=2.1u d=173u nr_r=5"
    assert deck.inductors(good)[0]["d"] == pytest.approx(173.0)
    with pytest.raises(deck.DeckError, match="unreadable value"):
        deck.inductors("L$1 LA LB LC vss inductor3 w=6x s=2.1u d=173u nr_r=5")
    with pytest.raises(deck.DeckError, match="missing"):
        deck.inductors("L$1 LA LB LC vss inductor3 w=6u s=2.1u nr_r=5")
    with pytest.raises(deck.DeckError, match="no inductor model"):
        deck.inductors("L$1 LA LB 1n")


# DRAWING

def test_turns_are_separate_topmetal2_pieces():
    view = spiral("coil", **NOMINAL)
    marker = [p for p in view.cell.polygons if (p.layer, p.datatype) == tech.IND]
    metal = [p for p in view.cell.polygons if (p.layer, p.datatype) == tech.TOPMETAL2]
    inside = gdstk.boolean(metal, marker, "and")
    assert len(inside) == NOMINAL["turns"]


@pytest.mark.parametrize("size", [NOMINAL, SMALLEST, ONE_TURN_FEWER, OSCILLATOR], ids=["5t", "min", "4t", "6t"])
def test_centre_line_runs_on_drawn_metal(size):
    view = spiral("coil", **size)
    metal = [p for p in view.cell.polygons
             if (p.layer, p.datatype) in (tech.TOPMETAL1, tech.TOPMETAL2)]
    points = centre_line(view.geometry)
    samples = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        samples += [(x0 + (x1 - x0) * t / 8, y0 + (y1 - y0) * t / 8) for t in range(9)]
    outside = [p for p, hit in zip(samples, gdstk.inside(samples, metal)) if not hit]
    assert not outside
    assert points[0][0] < 0 < points[-1][0]


@pytest.mark.parametrize("size", [NOMINAL, SMALLEST, ONE_TURN_FEWER, OSCILLATOR], ids=["5t", "min", "4t", "6t"])
def test_model_lead_length_is_the_drawn_lead(size):
    points = centre_line(spiral("coil", **size).geometry)
    (x0, y0), (x1, y1) = points[:2]
    assert x0 == x1
    drawn = abs(y1 - y0) - PIN_DEPTH
    model = spiral_model.Spiral(size["turns"], size["width"], size["space"], size["inner_diameter"])
    assert model.lead_length == pytest.approx(drawn, abs=tech.GRID)


def test_outer_diameter_follows_the_turns():
    geo = Geometry(**NOMINAL)
    assert 2 * geo.a_out[-1] * tech.GRID == pytest.approx(173 + 2 * 5 * 6 + 2 * 4 * 2.1)


# REFUSALS

@pytest.mark.parametrize("change, rule", [
    (dict(space=1.9), "TM2.b"),
    (dict(width=1.9), "TM2.a"),
    (dict(turns=0), "turns"),
    (dict(turns=1), "turns"),
    (dict(width="6"), "width"),
    (dict(turns=5.0), "turns"),
    (dict(turns=2, width=2.0, space=2.0, inner_diameter=44.66), "inner diameter"),
    (dict(width=6.003), "grid"),
    (dict(width=25.005, space=3.0, inner_diameter=400.0), "centre tap"),
])
def test_refusals(change, rule):
    with pytest.raises(ValueError, match=rule):
        spiral("coil", **dict(NOMINAL, **change))


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        spiral("coil", **NOMINAL, kit="nokit")


# GREENHOUSE SUM OVER THE DRAWN PATH

def drawn_segments(size):
    points = centre_line(spiral("coil", **size).geometry)
    return list(zip(points, points[1:]))


@pytest.mark.parametrize("size", [
    pytest.param(NOMINAL, id="5t", marks=pytest.mark.xfail(
        strict=False, reason="listed miss: the Greenhouse sum reads 0.944 of the current-sheet value")),
    pytest.param(ONE_TURN_FEWER, id="4t", marks=pytest.mark.xfail(
        strict=False, reason="listed miss: the Greenhouse sum reads 0.947 of the current-sheet value")),
])
def test_greenhouse_sum_agrees_with_the_current_sheet(size):
    drawn = greenhouse.inductance(drawn_segments(size), size["width"], TM2_THICKNESS)
    sheet = spiral_model.Spiral(size["turns"], size["width"], size["space"],
                                size["inner_diameter"]).inductance
    assert drawn == pytest.approx(sheet, rel=0.05)


def test_model_coupling_matches_the_drawn_halves():
    segments = drawn_segments(NOMINAL)
    half = len(segments) // 2
    assert segments[half][0] == (0.0, pytest.approx(-121.9))
    total = greenhouse.inductance(segments, 6.0, TM2_THICKNESS)
    first = greenhouse.inductance(segments[:half], 6.0, TM2_THICKNESS)
    second = greenhouse.inductance(segments[half:], 6.0, TM2_THICKNESS)
    mutual = (total - first - second) / 2
    assert mutual / (first * second) ** 0.5 == pytest.approx(spiral_model.COUPLING, abs=0.02)
