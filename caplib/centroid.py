"""Common-centroid placement: unit patterns and the check that every group is centred on its array."""

import re
from collections import Counter

from caplib import tech

DUMMY = "-"
ROW = re.compile(r"[A-Z-]+$")


def parse(pattern):
    """Rows of a pattern such as 'ABBA/BAAB', bottom row first; letters are groups and '-' a dummy."""
    if not isinstance(pattern, str) or not pattern.strip():
        raise ValueError(f"pattern must be a string of rows such as 'ABBA/BAAB', not {pattern!r}")
    rows = pattern.strip().split("/")
    for row in rows:
        if not ROW.match(row):
            raise ValueError(f"pattern {pattern!r} has row {row!r}; rows hold only group letters A to Z and '-'")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r} has rows of unequal length")
    if not any(unit != DUMMY for row in rows for unit in row):
        raise ValueError(f"pattern {pattern!r} holds no group")
    return rows


def counts(rows):
    """Units of each group."""
    return dict(sorted(Counter(unit for row in rows for unit in row if unit != DUMMY).items()))


def positions(rows, pitch_x, pitch_y, origin=(0.0, 0.0)):
    """Unit centres of each group, in um, for rows placed on the given pitches."""
    x0, y0 = origin
    units = {}
    for row_index, row in enumerate(rows):
        for column, unit in enumerate(row):
            if unit != DUMMY:
                units.setdefault(unit, []).append((x0 + column * pitch_x, y0 + row_index * pitch_y))
    return units


def centre(rows, pitch_x, pitch_y, origin=(0.0, 0.0)):
    """Centre of the whole array, dummies included."""
    x0, y0 = origin
    return (x0 + (len(rows[0]) - 1) * pitch_x / 2, y0 + (len(rows) - 1) * pitch_y / 2)


def offsets(units, middle):
    """Each group's centroid less the array's centre, in um, largest first."""
    found = []
    for group, places in units.items():
        if not places:
            raise ValueError(f"group {group} has no units")
        x = sum(place[0] for place in places) / len(places)
        y = sum(place[1] for place in places) / len(places)
        found.append((group, x - middle[0], y - middle[1]))
    return sorted(found, key=lambda item: (-max(abs(item[1]), abs(item[2])), item[0]))


def off_centre(units, middle, tolerance=tech.GRID):
    """Groups whose centroid lies more than one grid step from the centre, worst first."""
    return [item for item in offsets(units, middle) if max(abs(item[1]), abs(item[2])) > tolerance + 1e-9]


def check(units, middle, owner, tolerance=tech.GRID):
    """Refuse a placement with a group off the array's centre, naming the worst group."""
    bad = off_centre(units, middle, tolerance)
    if bad:
        group, dx, dy = bad[0]
        others = f" and {len(bad) - 1} more" if len(bad) > 1 else ""
        raise ValueError(f"{owner}: group {group} has its centroid ({dx:+.4f}, {dy:+.4f}) um from the array's centre, "
                         f"over one grid step ({tolerance} um){others}")


def check_pattern(pattern, owner, pitch_x=1.0, pitch_y=1.0):
    """Parse a pattern and refuse it unless every group is centred; returns the rows."""
    rows = parse(pattern)
    check(positions(rows, pitch_x, pitch_y), centre(rows, pitch_x, pitch_y), owner)
    return rows
