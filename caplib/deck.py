"""The kit's KLayout LVS deck as a device extractor."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from caplib import tech

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}


class DeckError(RuntimeError):
    pass


def runner():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    script = Path(root) / tech.KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise DeckError(f"the kit's LVS runner is missing: {script}")
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python:
        raise DeckError("no Python for the kit's LVS runner (PYTHON_EXE)")
    return python, script


def device_netlist(gds, cell, run_dir):
    """Run the deck in extraction mode and return the layout netlist text."""
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"no layout {gds}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    python, script = runner()
    command = [python, str(script), f"--layout={gds}", f"--topcell={cell}",
               f"--run_dir={run_dir}", "--net_only", "--run_mode=deep"]
    result = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_lvs.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"the kit's LVS deck failed on {gds} (exit {result.returncode}), "
                        f"see {run_dir / 'run_lvs.out'}")
    netlist = run_dir / f"{cell}_extracted.cir"
    if not netlist.is_file():
        raise DeckError(f"the kit's LVS deck wrote no netlist for {cell}")
    return netlist.read_text()


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt]?)",
                         text.strip().lower())
    if not match:
        raise DeckError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def inductors(netlist):
    """Inductor devices of a deck netlist: name, nets, model and w, s, d in um, nr_r."""
    found = []
    for number, line in enumerate(netlist.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][:1].upper() == "L":
            continue
        models = [f for f in fields if f.lower().startswith("inductor")]
        if len(models) != 1:
            raise DeckError(f"line {number}: no inductor model in {line!r}")
        at = fields.index(models[0])
        params = {}
        for field in fields[at + 1:]:
            key, sep, text = field.partition("=")
            if not sep:
                raise DeckError(f"line {number}: unreadable parameter {field!r}")
            params[key.lower()] = value(text)
        missing = {"w", "s", "d", "nr_r"} - set(params)
        if missing:
            raise DeckError(f"line {number}: parameters missing: {sorted(missing)}")
        found.append({"name": fields[0], "nets": fields[1:at], "model": models[0],
                      "w": params["w"] * 1e6, "s": params["s"] * 1e6, "d": params["d"] * 1e6,
                      "nr_r": params["nr_r"]})
    return found
