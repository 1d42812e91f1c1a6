"""Device cores from the kit's PCells (library SG13_dev), drawn by KLayout and cached by parameter set."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

from caplib import tech

SCRIPT = Path(__file__).with_name("kit_pcells.py")
CACHE = Path("build/kit")
MOS = ("nmos", "pmos", "rfnmos", "rfpmos")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
VALUE = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)\s*$")


class KitError(RuntimeError):
    """The kit could not draw a device: no klayout, no PCell, a rejected parameter or nothing drawn."""


# PARAMETERS
def value(text):
    """A parameter string such as '2u' or '0.5' as a float, or None when it is no plain number."""
    match = VALUE.match(str(text))
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def _um(params, name, default):
    number = value(params.get(name, default))
    if number is None:
        raise ValueError(f"parameter {name} = {params.get(name)!r} is not a number")
    return number * 1e6


def refuse_broken(device, params):
    """Refuse the sizes for which the kit's PCells draw a broken device without a word."""
    if device in MOS:
        fingers = int(params.get("ng", 1))
        if fingers < 1:
            raise ValueError(f"{device} ng = {fingers}: a device needs at least one gate")
        finger = _um(params, "w", "0.15u") / fingers
        steps = finger / 0.01
        if finger < 0.3 - 1e-9 and abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{device} finger width {finger:.4g} um is under 0.3 um and not a multiple of 10 nm, "
                             f"for which the PCell draws no source or drain contact (Cnt.a)")
    if device == "rppd":
        bends = int(params.get("b", 0))
        space = _um(params, "ps", "0.18u")
        if bends > 0 and bends % 2 == 0 and space >= 0.4 - 1e-9:
            raise ValueError(f"rppd b = {bends} with ps = {space:.4g} um: for an even bend count with ps of 0.4 um "
                             f"or more the PCell stops half way and leaves a head without contacts (Rppd.c)")
        segments = int(params.get("NumberOfSegments", 1))
        width = _um(params, "w", "0.5u")
        spacing = _um(params, "SegmentSpacing", "2u")
        # A segment's heads reach 0.2 um past its poly on each side (Rppd.b and the salicide block).
        footprint = width + 0.4
        if segments > 1 and spacing < footprint + tech.RULES["Act.b"] - 1e-9:
            raise ValueError(f"rppd SegmentSpacing {spacing:.4g} um with w {width:.4g} um: the segments overlap "
                             f"or come closer than Act.b ({tech.RULES['Act.b']} um) and the PCell merges them")


def key(device, params):
    """Cache key and cell name of one parameter set."""
    text = json.dumps([tech.KIT, device, sorted(params.items())])
    return f"{device}_{hashlib.sha1(text.encode()).hexdigest()[:12]}"


def _normalise(params):
    return {str(name): str(text) for name, text in params.items()}


# KLAYOUT
def _environment():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's PCells cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise KitError(f"the kit's klayout folder {folder} does not exist")
    environment = dict(os.environ, KLAYOUT_PATH=str(folder))
    # The kit's macros read PDK to find themselves; the machine's own value names another kit.
    environment["PDK"] = "ihp-sg13g2"
    return environment


def _parse(output, keys):
    """Each key's error message, or None once it was drawn quietly."""
    results, current, chatter = {}, None, []
    for line in output.splitlines():
        if line.startswith("@@fatal"):
            raise KitError(line[len("@@fatal "):])
        if line.startswith("@@begin "):
            current, chatter = line.split()[1], []
        elif line.startswith("@@error "):
            _, name, message = line.split(" ", 2)
            results[name] = message
            current = None
        elif line.startswith("@@end "):
            name = line.split()[1]
            # A PCell that prints while it draws has refused a value and drawn what it could.
            results[name] = None if not chatter else "the PCell complained: " + " | ".join(chatter[-3:])
            current = None
        elif current is not None:
            text = re.sub(r"\x1b\[[0-9;]*m", "", line).strip()
            if text:
                chatter.append(text)
    missing = [name for name in keys if name not in results]
    if missing:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise KitError(f"klayout stopped before drawing {', '.join(missing)}: {tail or 'no output'}")
    return results


def _draw(requests, cache, klayout):
    binary = shutil.which(klayout)
    if binary is None:
        raise KitError(f"{klayout} is not on PATH, and the kit's device cores need it")
    cache.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=cache) as scratch:
        listing = Path(scratch) / "requests.json"
        listing.write_text(json.dumps(requests))
        command = [binary, "-zz", "-r", str(SCRIPT), "-rd", f"requests_file={listing}", "-rd", f"folder={scratch}"]
        run = subprocess.run(command, capture_output=True, text=True, env=_environment(), cwd=scratch)
        results = _parse(run.stdout + "\n" + run.stderr, [request["key"] for request in requests])
        errors = []
        for request in requests:
            message = results[request["key"]]
            if message:
                errors.append(f"{request['device']} {request['params']}: {message}")
                continue
            os.replace(Path(scratch) / f"{request['key']}.gds", cache / f"{request['key']}.gds")
        if errors:
            raise KitError("; ".join(errors))


_READ = {}


def _read(path, name):
    """The cell of one cached GDS, read once so that every primitive of a build shares it."""
    if name in _READ:
        return _READ[name]
    library = gdstk.read_gds(str(path))
    found = [cell for cell in library.cells if cell.name == name]
    if not found or not (found[0].polygons or found[0].paths):
        raise KitError(f"{path} holds no drawn cell {name}")
    _READ[name] = found[0]
    return found[0]


# REQUESTS
def cells(requests, cache=None, klayout="klayout"):
    """gdstk cells of the requested (device, parameters) pairs, in order; parameters as strings such as '2u'."""
    cache = Path(cache or CACHE).resolve()
    wanted = []
    for device, params in requests:
        params = _normalise(params)
        refuse_broken(device, params)
        wanted.append({"device": device, "params": params, "key": key(device, params)})

    missing = {request["key"]: request for request in wanted if not (cache / f"{request['key']}.gds").exists()}
    if missing:
        _draw(list(missing.values()), cache, klayout)
    return [_read(cache / f"{request['key']}.gds", request["key"]) for request in wanted]


def cell(device, cache=None, klayout="klayout", **params):
    """One device core."""
    return cells([(device, params)], cache=cache, klayout=klayout)[0]
