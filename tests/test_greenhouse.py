import math

import pytest

from caplib import greenhouse
from caplib.spiral_model import Spiral, current_sheet

THICKNESS = 3.0     # um, TopMetal2


def path(points):
    return [(points[index], points[index + 1]) for index in range(len(points) - 1)]


def square_loop(side):
    half = side / 2
    return path([(half, 0), (half, half), (-half, half), (-half, -half), (half, -half), (half, 0)])


def octagon_spiral(spiral):
    # concentric closed octagons, each joined radially to the next on the +x flat
    points = []
    for turn in range(spiral.turns):
        half = (spiral.inner + spiral.width + 2 * turn * (spiral.width + spiral.space)) / 2
        corner = half * math.tan(math.pi / 8)
        points += [(half, 0), (half, corner), (corner, half), (-corner, half), (-half, corner),
                   (-half, -corner), (-corner, -half), (corner, -half), (half, -corner), (half, 0)]
    return path(points)


# HAND-CHECKABLE CASES

def test_parallel_filaments_textbook():
    length, distance = 100.0, 10.0
    ratio = length / distance
    textbook = 2e-7 * length * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                       - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    first = ((0, 0), (length, 0))
    second = ((0, distance), (length, distance))
    assert greenhouse.filament_mutual(first, second) == pytest.approx(textbook, rel=0.01)
    assert greenhouse.filament_mutual(second, first) == pytest.approx(textbook, rel=0.01)
    reverse = ((length, distance), (0, distance))
    assert greenhouse.filament_mutual(first, reverse) == pytest.approx(-textbook, rel=0.01)


def test_perpendicular_filaments_do_not_couple():
    assert greenhouse.filament_mutual(((0, 0), (50, 0)), ((60, 5), (60, 80))) == 0


def test_square_loop_against_grover():
    # square of side a, bar b by c: 2 mu0 a / pi * (ln(a/(b+c)) + 0.2235 (b+c)/a + 0.726)
    side, width = 211.4, 6.0
    grover = 8e-7 * side * 1e-6 * (math.log(side / (width + THICKNESS))
                                   + 0.2235 * (width + THICKNESS) / side + 0.726)
    assert greenhouse.inductance(square_loop(side), width, THICKNESS) == pytest.approx(grover, rel=0.01)


# AGAINST THE CURRENT-SHEET EXPRESSION

@pytest.mark.xfail(strict=False, reason="the current-sheet expression reads about 10 % above "
                   "Greenhouse for a single square turn")
def test_square_loop_against_current_sheet():
    side, width = 211.4, 6.0
    sheet = current_sheet(1, side, width / side, "square")
    assert greenhouse.inductance(square_loop(side), width, THICKNESS) == pytest.approx(sheet, rel=0.05)


def test_octagon_spiral_against_current_sheet():
    spiral = Spiral(5, 6, 2.1, 173)
    total = greenhouse.inductance(octagon_spiral(spiral), spiral.width, THICKNESS)
    assert total == pytest.approx(spiral.inductance, rel=0.05)


# REFUSALS

@pytest.mark.parametrize("segments", [
    [],
    "((0, 0), (10, 0))",
    None,
    [((0, 0), (10, 0, 0))],
    [((0, 0), ("10", 0))],
    [((0, 0), (10, math.nan))],
    [((0, 0),)],
    [((0, 0), (0, 0))],
    [((0, 0), (10, 0)), ((10, 0), (10, 0)), ((10, 0), (10, 10))],
    [((0, 0), (10, 0)), ((12, 0), (12, 10))],
    [((0, 0), (100, 0)), ((100, 0), (50, 0))],
])
def test_refused_segments(segments):
    with pytest.raises(ValueError):
        greenhouse.inductance(segments, 6.0, THICKNESS)


@pytest.mark.parametrize("width, thickness", [(0, 3.0), (-6, 3.0), ("6", 3.0), (6, 0), (6, None)])
def test_refused_cross_section(width, thickness):
    with pytest.raises(ValueError):
        greenhouse.inductance(square_loop(100), width, thickness)


@pytest.mark.parametrize("step, accepted", [(0.002, True), (0.0005, False)])
def test_shortest_segment(step, accepted):
    segments = [((0, 0), (100, 0)), ((100, 0), (100 + step, 0)), ((100 + step, 0), (100 + step, 80))]
    if accepted:
        assert greenhouse.inductance(segments, 6.0, THICKNESS) > 0
    else:
        with pytest.raises(ValueError):
            greenhouse.inductance(segments, 6.0, THICKNESS)


@pytest.mark.parametrize("gap, accepted", [(0.0005, True), (0.002, False)])
def test_widest_join_gap(gap, accepted):
    segments = [((0, 0), (100, 0)), ((100 + gap, 0), (100 + gap, 80))]
    if accepted:
        assert greenhouse.inductance(segments, 6.0, THICKNESS) > 0
    else:
        with pytest.raises(ValueError):
            greenhouse.inductance(segments, 6.0, THICKNESS)
