"""The View record: one primitive or block as GDS cell, netlist, pins and rings."""

import json
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import gdstk

from caplib import tech

# gdstk stamps a library with the local time unless given a date. Every GDS carries
# this one instead, so a rebuild of the same cell gives the same bytes.
GDS_TIMESTAMP = datetime(1970, 1, 1)


@dataclass
class Pin:
    name: str
    layer: tuple
    box: tuple          # (x0, y0, x1, y1) in um
    direction: str = "inout"

    def record(self):
        return {"name": self.name, "layer": list(self.layer),
                "box": [round(v, 4) for v in self.box], "direction": self.direction}


@dataclass
class Ring:
    name: str
    net: str
    kind: str           # ptap or ntap
    inner: tuple        # enclosed box (x0, y0, x1, y1)
    outer: tuple

    def record(self):
        return {"name": self.name, "net": self.net, "kind": self.kind,
                "inner": [round(v, 4) for v in self.inner],
                "outer": [round(v, 4) for v in self.outer]}


@dataclass
class View:
    name: str
    cell: gdstk.Cell
    netlist: str
    ports: list                     # subcircuit port order
    pins: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    kit: str = tech.KIT

    def __post_init__(self):
        tech.require_kit(self.kit)
        missing = set(self.ports) - {pin.name for pin in self.pins}
        if missing:
            raise ValueError(f"{self.name}: ports without a pin: {sorted(missing)}")

    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=tech.DBU * 1e-6)
        lib.add(self.cell, *self.cell.dependencies(True))
        return lib

    def write_gds(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library().write_gds(str(path), timestamp=GDS_TIMESTAMP)

    def write_spice(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.netlist)

    def write_pins(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        record = {"cell": self.name, "kit": self.kit, "ports": self.ports,
                  "pins": [pin.record() for pin in self.pins],
                  "rings": [ring.record() for ring in self.rings],
                  "params": self.params}
        Path(path).write_text(json.dumps(record, indent=2) + "\n")

    def write(self, build):
        build = Path(build)
        self.write_gds(build / "gds" / f"{self.name}.gds")
        self.write_spice(build / "spice" / f"{self.name}.spice")
        self.write_pins(build / "pins" / f"{self.name}.json")


def label_pin(cell, pin, text_layer, pin_layer=None):
    """Draw a pin rectangle and its text label at the box centre."""
    x0, y0, x1, y1 = pin.box
    if pin_layer is not None:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer[0], datatype=pin_layer[1]))
    cell.add(gdstk.Label(pin.name, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=text_layer[0], texttype=text_layer[1]))
