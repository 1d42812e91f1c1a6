"""Schematics of the oscillator's core and block from their primitives: python -m caplib.blocks.colpitts DESIGN BUILD."""

import argparse
import sys
from pathlib import Path

import jinja2

from caplib import tomlfile

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CORE = "colpitts_core"
PORTS = ["vcc", "vss", "outp", "outn", "vbias", "tail"]
BLOCK = "colpitts"
BLOCK_PORTS = ["vdd", "vcc", "vss", "en", "outp", "outn"]

# Subcircuits around the core, each rendered from colpitts_NAME.spice.j2 with the design's [NAME] table
LINES = ["pptat", "pctat", "nptat", "nctat"]
PARTS = {
    "bias": ["vdd", "vss", "en", "enb", "vbias", *LINES],
    "detector": ["vdd", "vss", "en", "enb", "outp", "outn", "vbias", "det", "ref", *LINES],
    "amp": ["vdd", "vss", "en", "enb", "det", "ref", "tail", *LINES],
}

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


def subckt_span(lines, name):
    """Indices of the .subckt line of subcircuit name and of its .ends line."""
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise BlockError(f"the netlist holds {len(starts)} subcircuits named {name}, one expected")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        words = lines[stop].split()
        if words[:1] == [".ends"]:
            if len(words) > 1 and words[1] != name:
                raise BlockError(f"subcircuit {name} ends as {words[1]}")
            return start, stop
        if words[:1] == [".subckt"]:
            raise BlockError(f"subcircuit {name} holds another .subckt")
    raise BlockError(f"subcircuit {name} has no .ends")


def cell_netlist(build, name):
    path = Path(build) / "spice" / f"{name}.spice"
    try:
        return path.read_text().rstrip("\n") + "\n"
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror or error}); build the design first") from None


def render(template, ports, **values):
    """One subcircuit from its template, refused unless it has exactly the given ports."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = environment.get_template(f"{template}.spice.j2").render(**values)
    except jinja2.TemplateNotFound:
        raise BlockError(f"no template {template}.spice.j2 in {TEMPLATES}") from None
    except jinja2.UndefinedError as error:
        raise BlockError(f"{template}: the design file lacks {error.message}") from None
    if subckt_ports(text, template) != ports:
        raise BlockError(f"the template's {template} has ports {' '.join(subckt_ports(text, template))}, "
                         f"not {' '.join(ports)}")
    return text


def assemble(cells, texts):
    """The core's subcircuit after those of its primitives, from each role's cell name and netlist text."""
    parts = []
    for role, name in cells.items():
        text = texts[name].rstrip("\n") + "\n"
        ports = subckt_ports(text, name)
        if ports != ROLES[role]:
            raise BlockError(f"{name} has ports {' '.join(ports)}, the core's {role} needs {' '.join(ROLES[role])}")
        parts.append(text)
    return "\n".join(parts) + "\n" + render(CORE, PORTS, **cells)


def netlist(design, build):
    """The core's subcircuit after those of its primitives."""
    cells = roles(design)
    return assemble(cells, {name: cell_netlist(build, name) for name in cells.values()})


def block_netlist(design, build):
    """The block's subcircuit after the core, every other cell of the design file and the parts."""
    data = tomlfile.read(design, BlockError)
    names = [cell.get("name") for cell in data.get("cell", []) if isinstance(cell, dict)]
    texts = {name: cell_netlist(build, name) for name in names if name not in (CORE, BLOCK)}
    return block_netlist_from(design, texts)


def block_netlist_from(design, texts):
    """The block's netlist from the netlist text of every cell of the design file, by name."""
    data = tomlfile.read(design, BlockError)
    cells = roles(design)
    missing = sorted(name for name in cells.values() if name not in texts)
    if missing:
        raise BlockError(f"no netlist of {', '.join(missing)}")
    parts = [assemble(cells, {name: texts[name] for name in cells.values()})]
    core_cells = set(cells.values())
    for cell in data.get("cell", []):
        name = cell.get("name") if isinstance(cell, dict) else None
        if name in core_cells or name in (CORE, BLOCK):
            continue
        if name not in texts:
            raise BlockError(f"no netlist of {name}")
        text = texts[name].rstrip("\n") + "\n"
        subckt_ports(text, name)
        parts.append(text)

    for part, ports in PARTS.items():
        table = data.get(part)
        if not isinstance(table, dict) or not table:
            raise BlockError(f"{design}: no [{part}] table for colpitts_{part}")
        parts.append(render(f"colpitts_{part}", ports, **{part: table}))

    enable = data.get("enable")
    if not isinstance(enable, dict):
        raise BlockError(f"{design}: no [enable] table for {BLOCK}")
    parts.append(render(BLOCK, BLOCK_PORTS, enable=enable))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("build", nargs="?", default="build")
    args = parser.parse_args(argv)
    try:
        texts = {CORE: netlist(args.design, args.build), BLOCK: block_netlist(args.design, args.build)}
    except BlockError as error:
        print(f"colpitts: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        path = Path(args.build) / "spice" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
