"""Frequency shift of the extracted oscillator against its schematic at one corner: python -m caplib.pexshift."""

import argparse
import logging
import math
import re
import sys
from pathlib import Path

from caplib import envelope as env
from caplib import osc, sweep
from caplib.blocks import colpitts as block

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "spice" / f"{block.BLOCK}.spice"
COMMENT = re.compile(r"(?m)^\s*\*.*$|;.*$|\$\s.*$")


class ShiftError(sweep.SweepError):
    """Netlists or runs that give no shift."""


# NETLISTS
def check_block(text, where):
    """Refuse a netlist without the block's subcircuit, or with other ports."""
    try:
        ports = block.subckt_ports(text, block.BLOCK)
    except block.BlockError as error:
        raise ShiftError(f"{where}: {error}") from None
    if ports != block.BLOCK_PORTS:
        raise ShiftError(f"{where}: {block.BLOCK} has ports {' '.join(ports)}, not {' '.join(block.BLOCK_PORTS)}")


def contents(text):
    """Each subcircuit's lines and the lines outside any, without comments, case or spacing.

    signoff hands the schematic with its comments dropped and its subcircuits in another order, so two
    netlists are compared on these rather than on their text.
    """
    text = COMMENT.sub("", text.replace("\n+", " ")).lower()
    cells, outside, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            cells[current] = [" ".join(words)]
        elif words[0] == ".ends" and current is not None:
            current = None
        elif current is not None:
            cells[current].append(" ".join(words))
        elif words[0] != ".end":
            outside.append(" ".join(words))
    return {name: tuple(lines) for name, lines in cells.items()}, sorted(outside)


def check_distinct(extracted, schematic):
    if contents(extracted) == contents(schematic):
        raise ShiftError("the netlist given as extracted holds the schematic's own cells, "
                         "which would read a shift of 0 with no extraction at all")


# FIGURES
def shift_pct(extracted, schematic):
    """|f_extracted - f_schematic| / f_schematic, in %."""
    for name, value in (("extracted", extracted), ("schematic", schematic)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ShiftError(f"the {name} frequency is {value!r}")
    return abs(extracted - schematic) / schematic * 100


def late_frequency(raw, window, floor):
    """Frequency in GHz of outp - outn over the whole periods in the run's last window, pulled back for the step.

    Every cycle in the window must swing at least floor (zero-to-peak, in V), so that a tank still
    starting or already dying gives no figure.
    """
    logging.getLogger("spicelib").addHandler(logging.NullHandler())
    try:
        time, waves = env.read_raw(raw, {"outp": "v(outp)", "outn": "v(outn)"})
        start = time[-1] - window
        if start < time[0]:
            raise ShiftError(f"{raw}: the run spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
                             f"shorter than the {window * 1e9:.4g} ns window")
        differential = waves["outp"] - waves["outn"]
        crossings = env.rising_crossings(time, differential)
        first, last, periods = env.whole_periods(crossings, start)
        smallest = env.envelope(time, differential, crossings).window(start).amplitude.min()
        if smallest < floor:
            raise ShiftError(f"{raw}: a cycle of the last {window * 1e9:.4g} ns swings {smallest * 1e3:.3g} mV, "
                             f"under the {floor * 1e3:.3g} mV of a running oscillator")
        return osc.trapezoid_frequency(time, first, last, periods / (last - first)) / 1e9
    except (env.WaveformError, osc.OscError) as error:
        message = str(error)
        raise ShiftError(message if message.startswith(str(raw)) else f"{raw}: {message}") from None


def measure(bench, schematic):
    """Both frequencies and the shift, each netlist run in its own folder under the same header."""
    check_block(bench.netlist, "the extracted netlist")
    check_block(schematic, "the schematic")
    check_distinct(bench.netlist, schematic)

    runs = {"extracted": bench, "schematic": sweep.Bench(bench.header, schematic, bench.deck, bench.folder)}
    frequencies = {}
    for name, setup in runs.items():
        found = sweep.run(setup, [sweep.Case(name)])
        frequencies[name] = found[name]["freq_ghz"]
    return frequencies["schematic"], frequencies["extracted"], shift_pct(frequencies["extracted"],
                                                                         frequencies["schematic"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=sweep.DECK, help="the osc deck (default: benches/colpitts/osc.sp)")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help="the schematic netlist (default: build/spice/colpitts.spice)")
    args = parser.parse_args(argv)

    try:
        bench = sweep.bench(args.deck)
        schematic, extracted, shift = measure(bench, sweep.read(args.schematic))
    except sweep.SweepError as error:
        print(f"pex_shift: {error}", file=sys.stderr)
        return 1

    print(f"freq_ghz_schematic = {schematic:.9g}")
    print(f"freq_ghz_extracted = {extracted:.9g}")
    print(f"freq_shift_pct = {shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
