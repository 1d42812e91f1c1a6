"""Greenhouse inductance of a planar path of straight rectangular segments."""

import math
from numbers import Real

from caplib import tech

MU0_4PI = 1e-7              # H/m
UM = 1e-6
JOIN_TOLERANCE_UM = tech.DBU


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _point(value, name):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
        raise ValueError(f"{name} must be an (x, y) pair, got {value!r}")
    return (_number(value[0], name), _number(value[1], name))


def _segment(value, index):
    name = f"segment {index}"
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
        raise ValueError(f"{name} must be a pair of points, got {value!r}")
    start = _point(value[0], name)
    end = _point(value[1], name)
    if math.dist(start, end) < JOIN_TOLERANCE_UM:
        raise ValueError(f"{name} has zero length")
    return start, end


# SELF AND MUTUAL TERMS

def self_inductance(length, width, thickness):
    """Partial self inductance of a rectangular bar, dimensions in um, result in H."""
    length = _positive(length, "length")
    perimeter_half = _positive(width, "width") + _positive(thickness, "thickness")
    return 2 * MU0_4PI * length * UM * (
        math.log(2 * length / perimeter_half) + 0.50049 + perimeter_half / (3 * length))


def _gmd(distance, width):
    ratio = (distance / width) ** 2
    series = sum(1 / (coefficient * ratio ** power) for power, coefficient
                 in ((1, 12), (2, 60), (3, 168), (4, 360), (5, 660)))
    return distance * math.exp(-series)


def _parallel_primitive(x, distance):
    if distance == 0:
        return 0.0 if x == 0 else abs(x) * math.log(abs(x))
    return x * math.asinh(x / distance) - math.hypot(x, distance)


def _angled_term(a, b, cosine, radius):
    # a * ln(b - a cos + R), with the argument rewritten where b - a cos is negative
    # so the cancellation near the lines' crossing point is avoided.
    if a == 0:
        return 0.0
    offset = b - a * cosine
    if offset >= 0:
        argument = offset + radius
    else:
        argument = a * a * (1 - cosine * cosine) / (radius - offset)
    return a * math.log(argument)


def _angled_primitive(s, t, cosine):
    radius = math.sqrt(max(s * s + t * t - 2 * s * t * cosine, 0.0))
    return _angled_term(s, t, cosine, radius) + _angled_term(t, s, cosine, radius)


def filament_mutual(first, second, width=None):
    """Mutual partial inductance of two coplanar straight filaments, coordinates in um.

    With a width, parallel side-by-side segments use the geometric mean distance
    of two equal thin strips instead of the centre-line distance.
    """
    (ax, ay), (bx, by) = _segment(first, 0)
    (cx, cy), (dx, dy) = _segment(second, 1)
    length_a = math.hypot(bx - ax, by - ay)
    length_b = math.hypot(dx - cx, dy - cy)
    ux, uy = (bx - ax) / length_a, (by - ay) / length_a
    vx, vy = (dx - cx) / length_b, (dy - cy) / length_b
    cosine = max(-1.0, min(1.0, ux * vx + uy * vy))
    sine = ux * vy - uy * vx

    # parallel or antiparallel
    if 1 - abs(cosine) < 1e-12:
        start = (cx - ax) * ux + (cy - ay) * uy
        end = (dx - ax) * ux + (dy - ay) * uy
        low, high = min(start, end), max(start, end)
        distance = abs(ux * (cy - ay) - uy * (cx - ax))
        overlap = min(length_a, high) - max(0.0, low)
        if width is not None and distance < width and overlap > JOIN_TOLERANCE_UM:
            raise ValueError("parallel segments overlap")
        if distance < JOIN_TOLERANCE_UM:
            distance = 0.0
        if width is not None and distance >= width:
            distance = _gmd(distance, width)
        if distance == 0 and overlap > JOIN_TOLERANCE_UM:
            raise ValueError("collinear segments overlap")
        integral = (_parallel_primitive(length_a - low, distance)
                    - _parallel_primitive(length_a - high, distance)
                    - _parallel_primitive(-low, distance)
                    + _parallel_primitive(-high, distance))
        return MU0_4PI * math.copysign(1.0, cosine) * integral * UM

    # the lines cross at ax + alpha u = cx + beta v
    alpha = ((cx - ax) * vy - (cy - ay) * vx) / sine
    beta = ((cx - ax) * uy - (cy - ay) * ux) / sine
    s0, s1 = -alpha, length_a - alpha
    t0, t1 = -beta, length_b - beta
    integral = (_angled_primitive(s1, t1, cosine) - _angled_primitive(s0, t1, cosine)
                - _angled_primitive(s1, t0, cosine) + _angled_primitive(s0, t0, cosine))
    return MU0_4PI * cosine * integral * UM


# PATH

def inductance(segments, width, thickness):
    """Inductance in H of a connected path of centre-line segments in um."""
    width = _positive(width, "width")
    thickness = _positive(thickness, "thickness")
    if isinstance(segments, (str, bytes)) or not hasattr(segments, "__iter__"):
        raise ValueError(f"segments must be a list of ((x0, y0), (x1, y1)), got {segments!r}")
    path = [_segment(segment, index) for index, segment in enumerate(segments)]
    if not path:
        raise ValueError("no segments")
    for index in range(1, len(path)):
        if math.dist(path[index - 1][1], path[index][0]) > JOIN_TOLERANCE_UM:
            raise ValueError(f"segment {index} does not start where segment {index - 1} ends")

    total = sum(self_inductance(math.dist(start, end), width, thickness) for start, end in path)
    for first in range(len(path)):
        for second in range(first + 1, len(path)):
            try:
                total += 2 * filament_mutual(path[first], path[second], width)
            except ValueError as error:
                raise ValueError(f"segments {first} and {second}: {error}") from None
    return total
