"""Leakage of the disabled oscillator, whole and part by part: python -m caplib.leakage DESIGN."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from caplib import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "colpitts.limits.toml"
LEAK = ROOT / "benches" / "colpitts" / "leak.sp"
REPORT = "doc/colpitts_leakage.rst"
TEMP = 125.0                # C, as the leakage row is judged
AGREEMENT = 0.10            # the parts' sum against the whole block
SUPPLIES = ("vdd", "vcc")

# DISABLED LEVELS
# Each part is given its inputs at the level the enable sets them to; its own outputs are left
# to the part, so a node that the block fails to pull down shows as a difference from the whole.
LOW, HIGH = "0", "{vdd}"
LINES = {"pptat": HIGH, "pctat": HIGH, "nptat": LOW, "nctat": LOW}
PARTS = {
    "colpitts_enable": ("enable inverter", ["vdd", "vss", "en", "enb"],
                        {"vdd": HIGH, "vss": LOW, "en": LOW}),
    "colpitts_bias": ("PTAT and CTAT cells, vbias", ["vdd", "vss", "en", "enb", "vbias", *LINES],
                      {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH}),
    "colpitts_detector": ("detector, replica and reference",
                          ["vdd", "vss", "en", "enb", "outp", "outn", "vbias", "det", "ref", *LINES],
                          {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH, "outp": LOW, "outn": LOW,
                           "vbias": LOW, **LINES}),
    "colpitts_amp": ("error amplifier and tail drive",
                     ["vdd", "vss", "en", "enb", "det", "ref", "tail", *LINES],
                     {"vdd": HIGH, "vss": LOW, "en": LOW, "enb": HIGH, "det": LOW, "ref": LOW, **LINES}),
    "colpitts_core": ("core from vcc", ["vcc", "vss", "outp", "outn", "vbias", "tail"],
                      {"vcc": HIGH, "vss": LOW, "vbias": LOW, "tail": LOW}),
}


class LeakageError(RuntimeError):
    """A run that gives no leakage, or parts that do not add up to the block."""


@dataclass(frozen=True)
class Job:
    corner: ngspice.Corner
    part: str | None = None     # None runs the whole block

    @property
    def name(self):
        return f"{self.corner.name}_{self.part or 'colpitts'}"


# DECKS
def part_deck(part):
    """An operating point of one part alone with its inputs at their disabled levels."""
    _, ports, levels = PARTS[part]
    lines = [f"{part} leak: supply current of the part alone with en low"]
    nodes = []
    for port in ports:
        if port in levels:
            lines.append(f"V{port} {port} 0 {levels[port]}")
        else:
            lines.append(f"R{port} {port} 0 1e12")  # a floating output still needs a DC path
        nodes.append(port)
    supplies = [port for port in ports if port in SUPPLIES]
    current = " + ".join(f"i(v{port})" for port in supplies)
    lines += [f"X1 {' '.join(nodes)} {part}", "", ".control", "set num_threads=1", "op",
              f"let ileak_ua = -({current}) * 1e6", 'echo "ileak_ua = $&ileak_ua"', ".endc", "", ".end", ""]
    return "\n".join(lines)


def leak_deck():
    return LEAK.read_text()


def run(job, includes, work):
    deck = leak_deck() if job.part is None else part_deck(job.part)
    corner = replace(job.corner, temp=TEMP)
    output = ngspice.run(ngspice.compose(deck, corner, includes), Path(work) / job.name)
    value = ngspice.figure(output, "ileak_ua")
    if not math.isfinite(value):
        raise LeakageError(f"{job.name}: ileak_ua = {value}")
    return value


# CHECK
def compare(block_ua, parts_ua):
    """The parts' sum and its departure from the whole block, which must stay within AGREEMENT."""
    if set(parts_ua) != set(PARTS):
        missing = sorted(set(PARTS) - set(parts_ua))
        raise LeakageError(f"no leakage for {', '.join(missing) or 'an unknown part'}")
    for name, value in [("colpitts", block_ua), *parts_ua.items()]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeakageError(f"{name}: leakage {value!r} is no number")
    total = sum(parts_ua.values())
    if block_ua <= 0:
        raise LeakageError(f"the block's leakage is {block_ua:.4g} uA, which is no current into the supplies")
    departure = abs(total - block_ua) / block_ua
    if departure > AGREEMENT:
        raise LeakageError(f"the parts add up to {total:.4g} uA against {block_ua:.4g} uA for the block, "
                           f"{departure * 100:.1f} % apart (at most {AGREEMENT * 100:g} %)")
    return total, departure


def leakage(build="build", work="build/leakage", jobs=2):
    """Block and part leakage at every corner of the limits file, at TEMP."""
    build = Path(build)
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts.spice"]
    for path in includes:
        if not path.is_file():
            raise LeakageError(f"{path} is missing; build the design first")
    plan = [Job(corner, part) for corner in ngspice.corners(LIMITS) for part in (None, *PARTS)]
    with ProcessPoolExecutor(jobs) as pool:
        values = list(pool.map(run, plan, [includes] * len(plan), [work] * len(plan)))
    results = {}
    for job, value in zip(plan, values):
        results.setdefault(job.corner.name, {})[job.part] = value
    return results


# REPORT
def report(results, command):
    lines = [f".. Generated by {command}; do not edit.", "",
             "Colpitts leakage", "================", "",
             f"With ``en`` low, we take the current into ``vdd`` and ``vcc`` of the whole block at "
             f"{TEMP:g} C at each corner's process and supply, as the ``leakage`` row does, and that of "
             "each part alone with its inputs held where the enable puts them (lines and ``enb`` at "
             "their rails, ``vbias``, ``tail``, ``det``, ``ref`` and the tank at ``vss``). The parts must "
             f"add up to the block within {AGREEMENT * 100:g} %. Every figure comes from one run of the "
             "command above.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - part", *(f"     - {name} (nA)" for name in results)]
    for part, (what, _, _) in PARTS.items():
        lines.append(f"   * - ``{part}``, {what}")
        lines += [f"     - {results[name][part] * 1e3:.3g}" for name in results]
    lines.append("   * - sum of the parts")
    lines += [f"     - {compare(values[None], {p: values[p] for p in PARTS})[0] * 1e3:.3g}"
              for values in results.values()]
    lines.append("   * - whole block (``leak`` bench)")
    lines += [f"     - {values[None] * 1e3:.3g}" for values in results.values()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="the oscillator's design file (built into --build)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    try:
        results = leakage(args.build, Path(args.build) / "leakage", args.jobs)
        for name, values in results.items():
            total, departure = compare(values[None], {part: values[part] for part in PARTS})
            print(f"{name}: block {values[None] * 1e3:.4g} nA, parts {total * 1e3:.4g} nA, "
                  f"{departure * 100:.2f} % apart")
        text = report(results, f"python -m caplib.leakage {args.design}")
    except (LeakageError, ngspice.NgspiceError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
