"""The osc bench rerun at other temperatures or supplies, one ngspice run after another, for a signoff command."""

import logging
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from caplib import envelope as env
from caplib import ngspice, osc

DECK = Path(__file__).resolve().parents[1] / "benches" / "colpitts" / "osc.sp"
RAW = "osc.raw"

# A setting of the deck's own would win over the case's, because ngspice keeps the last .temp and .param it reads.
OWN_SETTING = re.compile(r"(?im)^[ \t]*(\.temp\b.*|\.?options?\b.*\btemp\s*=.*|\.param\b.*\bvdd\s*=.*)$")


class SweepError(RuntimeError):
    """A case that gives no frequency, or a sweep that cannot start."""


@dataclass(frozen=True)
class Bench:
    header: str
    netlist: str
    deck: str
    folder: Path


@dataclass(frozen=True)
class Case:
    name: str
    temp: float | None = None  # None keeps the corner's
    vdd: float | None = None


# SETUP
def bench(deck=DECK):
    """The header, cells and folder that signoff hands a command, and the osc deck's text."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise SweepError(f"{key} is not set; the command runs under signoff")
        paths[key] = Path(value)
    return Bench(read(paths["SIGNOFF_HEADER"]), read(paths["SIGNOFF_NETLIST"]), read(deck), paths["SIGNOFF_DIR"])


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror or error})") from None


# DECKS
def compose(deck, header, netlist, case):
    """The deck with the corner's header, the case's temperature or supply, and the cells after its title line."""
    title, _, body = deck.partition("\n")
    for text, where in ((body, "the deck"), (netlist, "the netlist")):
        found = OWN_SETTING.search(text)
        if found:
            raise SweepError(f"{where} sets '{found.group(1).strip()}' itself, which would override the case")

    override = f"* CASE {case.name}\n"
    if case.temp is not None:
        override += f".temp {case.temp:g}\n"
    if case.vdd is not None:
        override += f".param vdd={case.vdd:g}\n"
    if not header.endswith("\n"):
        header += "\n"
    if not netlist.endswith("\n"):
        netlist += "\n"
    return f"{title}\n{header}{override}{netlist}{body}"


# RUNS
def figures(raw):
    """The osc figures of one case, which must oscillate and settle."""
    logging.getLogger("spicelib").addHandler(logging.NullHandler())
    try:
        found, drift = osc.measure(raw)
    except (osc.OscError, env.WaveformError) as error:
        raise SweepError(str(error)) from None
    if not found["settled"]:
        raise SweepError(f"{raw}: not settled, the amplitude drifts {drift * 100:.3g} % over the last "
                         f"{osc.WINDOW * 1e9:.0f} ns (limit {osc.DRIFT_LIMIT * 100:.0f} %)")
    return found


def run(bench, cases):
    """Each case's osc figures, run one after the other in its own folder; the first failure stops the sweep."""
    results = {}
    for case in cases:
        folder = bench.folder / case.name
        try:
            ngspice.run(compose(bench.deck, bench.header, bench.netlist, case), folder, name="osc")
            results[case.name] = figures(folder / RAW)
        except (ngspice.NgspiceError, SweepError) as error:
            raise SweepError(f"case {case.name}: {error}") from None
    return results


# FIGURES
def frequency(frequencies, key):
    """One frequency of a sweep, which must be there, finite and positive."""
    if key not in frequencies:
        raise SweepError(f"no frequency at {key:g}")
    value = frequencies[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SweepError(f"the frequency at {key:g} is {value!r}")
    return float(value)
