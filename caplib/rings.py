"""Closed loops of a layer in a GDS cell, and whether a ring closes around a box."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from caplib import tech


class RingCheckError(ValueError):
    """The layout could not be judged."""


@dataclass(frozen=True)
class Loop:
    outer: tuple        # bounding box of the polygon (x0, y0, x1, y1), um
    hole: tuple         # bounding box of its hole, um


@dataclass
class LayerLoops:
    layer: tuple
    polygons: int                   # after merging
    loops: list = field(default_factory=list)
    holes: list = field(default_factory=list)   # hole count of every polygon


@dataclass
class LayerVerdict:
    layer: tuple
    status: str         # closed, open, split, holes or not enclosing
    detail: str

    @property
    def closed(self):
        return self.status == "closed"


@dataclass
class RingVerdict:
    cell: str
    box: tuple
    layers: list

    @property
    def closed(self):
        return all(verdict.closed for verdict in self.layers)


def _um_box(box, dbu):
    return (round(box.left * dbu, 6), round(box.bottom * dbu, 6),
            round(box.right * dbu, 6), round(box.top * dbu, 6))


def _layer(layer):
    if (not isinstance(layer, (tuple, list)) or len(layer) != 2
            or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in layer)):
        raise RingCheckError(f"a layer is (number, datatype), not {layer!r}")
    return tuple(layer)


def _read(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name) if isinstance(cell_name, str) else None
    if cell is None:
        raise RingCheckError(f"cell {cell_name!r} is not in {path}")
    return layout, cell


def _merged(layout, cell, layer, gds):
    index = layout.find_layer(layer[0], layer[1])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise RingCheckError(f"layer {layer[0]}/{layer[1]} has no shapes in {cell.name} of {gds}")
    return region.merged()


def layer_loops(gds, cell_name, layer):
    """Flatten and merge one layer of a cell; every polygon with exactly one hole is a loop."""
    layer = _layer(layer)
    layout, cell = _read(gds, cell_name)
    return _loops(layout, _merged(layout, cell, layer, gds), layer)


def _loops(layout, region, layer):
    result = LayerLoops(layer, region.count())
    for polygon in region.each():
        result.holes.append(polygon.holes())
        if polygon.holes() == 1:
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            result.loops.append(Loop(_um_box(polygon.bbox(), layout.dbu), _um_box(hole.bbox(), layout.dbu)))
    return result


def _box(box):
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise RingCheckError(f"a box is (x0, y0, x1, y1) in um, not {box!r}")
    for value in box:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RingCheckError(f"a box holds finite numbers in um, not {value!r}")
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise RingCheckError(f"box {tuple(box)} is empty or inverted")
    return tuple(float(v) for v in box)


def ring_closed(gds, cell_name, box, layers=(tech.ACTIV, tech.METAL1)):
    """Each layer must merge into one polygon with one hole, and the hole must hold the box."""
    box = _box(box)
    layers = [_layer(layer) for layer in layers]
    if not layers:
        raise RingCheckError("no layers to judge the ring on")
    layout, cell = _read(gds, cell_name)
    dbu = layout.dbu
    target = db.Region(db.Box(round(box[0] / dbu), round(box[1] / dbu),
                              round(box[2] / dbu), round(box[3] / dbu)))

    verdicts = []
    for layer in layers:
        region = _merged(layout, cell, layer, gds)
        found = _loops(layout, region, layer)
        name = f"{layer[0]}/{layer[1]}"
        if found.polygons != 1:
            verdicts.append(LayerVerdict(layer, "split", f"{name} merges into {found.polygons} polygons"))
            continue
        polygon = next(iter(region.each()))
        if polygon.holes() == 0:
            verdicts.append(LayerVerdict(layer, "open", f"{name} has no hole, the ring is open"))
            continue
        if polygon.holes() > 1:
            verdicts.append(LayerVerdict(layer, "holes", f"{name} has {polygon.holes()} holes"))
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if not (target - hole).is_empty():
            verdicts.append(LayerVerdict(layer, "not enclosing",
                                         f"{name} hole {found.loops[0].hole} does not hold box {box}"))
            continue
        verdicts.append(LayerVerdict(layer, "closed", f"{name} hole {found.loops[0].hole} holds box {box}"))
    return RingVerdict(cell_name, box, verdicts)
