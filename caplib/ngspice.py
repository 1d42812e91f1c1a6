"""ngspice runs with the kit's corner models, for the sizing script and the studies."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from caplib import tech, tomlfile

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)

# ngspice reports most deck errors on stdout and still exits 0.
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|could not find a valid modelname|unknown subckt|"
                   r"simulation\(s\) aborted|timestep too small|no such vector")


class NgspiceError(RuntimeError):
    """A run that gave no trustworthy result."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def dio(self):
        return {"tt": "tt", "ss": "ss", "ff": "ff"}.get(self.process, "tt")


def corners(limits):
    """The [[corner]] tables of a limits file, in their order."""
    data = tomlfile.read(limits, NgspiceError)
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                            entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise NgspiceError(f"{limits}: unreadable corner {entry!r} ({error})") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise NgspiceError(f"{limits}: corner {corner.name} has unknown process {corner.process!r}")
        for kind in ("res", "cap", "hbt"):
            if getattr(corner, kind) not in ("typ", "wcs", "bcs"):
                raise NgspiceError(f"{limits}: corner {corner.name} has unknown {kind} {getattr(corner, kind)!r}")
        found.append(corner)
    if not found:
        raise NgspiceError(f"{limits}: no [[corner]] tables")
    return found


def corner_named(limits, name):
    for corner in corners(limits):
        if corner.name == name:
            return corner
    raise NgspiceError(f"{limits}: no corner named {name!r}")


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    folder = Path(root) / tech.KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise NgspiceError(f"the kit's ngspice models are missing under {folder}")
    return folder


def header(corner, seed=1):
    """Model libraries, temperature and supply of one corner, as signoff writes them."""
    lib = models() / "models"
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}, hbt {corner.hbt}",
             f".lib {lib / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".lib {lib / 'cornerRES.lib'} res_{corner.res}",
             f".lib {lib / 'cornerCAP.lib'} cap_{corner.cap}",
             f".lib {lib / 'cornerHBT.lib'} hbt_{corner.hbt}",
             f".lib {lib / 'cornerDIO.lib'} dio_{corner.dio}",
             f".option seed={seed}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def compose(deck, corner, includes=(), params=None, seed=1):
    """A deck's text with the corner's header, the includes and parameters after its title line.

    A parameter given here replaces the deck's own one-name .param line of that name.
    """
    params = params or {}
    title, _, body = deck.partition("\n")
    for name in params:
        line = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$\n?")
        if len(line.findall(body)) > 1:
            raise NgspiceError(f"the deck sets {name} more than once")
        body = line.sub("", body)
    extra = "".join(f".include {Path(path).resolve()}\n" for path in includes)
    extra += "".join(f".param {name}={value}\n" for name, value in params.items())
    return f"{title}\n{header(corner, seed)}{extra}{body}"


def run(text, folder, name="run"):
    """Run one deck in its own folder, one thread, and return its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on PATH")
    osdi = sorted((models() / "osdi").glob("*.osdi"))
    if not osdi:
        raise NgspiceError("no OSDI models in the kit")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The machines export another kit in PDK, and the kit's own .spiceinit builds
    # its OSDI paths from it, so every run brings its own.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in osdi))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = {**os.environ, "PDK": tech.KIT, "SPICE_USERINIT_DIR": str(folder.resolve()),
                   "OMP_NUM_THREADS": "1"}
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice stopped with exit {result.returncode} on {deck}")
    found = ERROR.search(output)
    if found:
        raise NgspiceError(f"ngspice reported '{found.group(0).strip()}' on {deck}")
    return output


def figures(output):
    """Every 'name = number' line, each name with its values in order."""
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise NgspiceError(f"{name} = {text} is not a finite number")
        found.setdefault(name, []).append(value)
    return found


def figure(output, name):
    """The one value printed under name."""
    values = figures(output).get(name, [])
    if len(values) != 1:
        raise NgspiceError(f"expected one '{name} = VALUE' line, found {len(values)}")
    return values[0]
