"""Schematic of the oscillator's core from its primitives: python -m caplib.blocks.colpitts DESIGN BUILD."""

import argparse
import sys
from pathlib import Path

import jinja2

from caplib import tomlfile

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CORE = "colpitts_core"
PORTS = ["vcc", "vss", "outp", "outn", "vbias", "tail"]

# Ports each role's subcircuit must have, in this order
ROLES = {
    "spiral": ["LA", "LB", "LC", "vss"],
    "pair": ["c1", "b1", "e1", "c2", "b2", "e2", "vss"],
    "tank": ["c1p_top", "c1p_bottom", "c1n_top", "c1n_bottom",
             "c2p_top", "c2p_bottom", "c2n_top", "c2n_bottom", "vss"],
    "tail": ["in", "out1", "out2", "vss"],
}


class BlockError(ValueError):
    """A design or a primitive netlist the core cannot be built from."""


def roles(design):
    """The [core] table of a design file: the cell name of each role."""
    data = tomlfile.read(design, BlockError)
    core = data.get("core")
    if not isinstance(core, dict):
        raise BlockError(f"{design}: no [core] table naming the cells of {', '.join(ROLES)}")
    if set(core) != set(ROLES):
        raise BlockError(f"{design}: [core] must name exactly {', '.join(ROLES)}, not {', '.join(sorted(core))}")
    names = {cell.get("name") for cell in data.get("cell", []) if isinstance(cell, dict)}
    for role, name in core.items():
        if name not in names:
            raise BlockError(f"{design}: [core] {role} names {name!r}, which is no [[cell]] of the file")
    return core


def subckt_ports(text, name):
    """Port list of subcircuit name in a netlist."""
    lines = text.replace("\n+", " ").splitlines()
    heads = [line.split() for line in lines if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise BlockError(f"the netlist holds {len(heads)} subcircuits named {name}, one expected")
    return [word for word in heads[0][2:] if "=" not in word]


def netlist(design, build):
    """The core's subcircuit after those of its primitives."""
    cells = roles(design)
    parts = []
    for role, name in cells.items():
        path = Path(build) / "spice" / f"{name}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise BlockError(f"{path}: cannot be read ({error.strerror or error}); build the design first") from None
        ports = subckt_ports(text, name)
        if ports != ROLES[role]:
            raise BlockError(f"{name} has ports {' '.join(ports)}, the core's {role} needs {' '.join(ROLES[role])}")
        parts.append(text.rstrip("\n") + "\n")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    core = environment.get_template(f"{CORE}.spice.j2").render(**cells)
    if subckt_ports(core, CORE) != PORTS:
        raise BlockError(f"the template's {CORE} has ports {' '.join(subckt_ports(core, CORE))}, "
                         f"not {' '.join(PORTS)}")
    return "\n".join(parts) + "\n" + core


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("build", nargs="?", default="build")
    args = parser.parse_args(argv)
    try:
        text = netlist(args.design, args.build)
    except BlockError as error:
        print(f"colpitts: {error}", file=sys.stderr)
        return 1
    path = Path(args.build) / "spice" / f"{CORE}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"built {CORE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
