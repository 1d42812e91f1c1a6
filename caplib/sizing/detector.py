"""Amplitude detector and reference sizing of the oscillator: python -m caplib.sizing.detector DESIGN."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.special

from caplib import ngspice, tomlfile
from caplib.blocks import colpitts as block
from caplib.primitives.res_string import res_string, string_resistance

ROOT = Path(__file__).resolve().parents[2]
DETECTOR = "colpitts_detector"
BIAS = "colpitts_bias"
PORTS = ["vdd", "vss", "en", "enb", "outp", "outn", "vbias", "det", "ref", "pptat", "pctat", "nptat", "nctat"]
BIAS_PORTS = ["vdd", "vss", "en", "enb", "vbias", "pptat", "pctat", "nptat", "nctat"]

FREQUENCY = 2e9
AMPLITUDES_MV = (135.0, 150.0, 165.0, 175.0, 185.0, 200.0, 215.0)     # differential zero-to-peak

# TRANSIENT
# det settles in a few of its time constants after the drive starts. The figures are averages
# over the last ten cycles, and the ten before them must agree to SETTLED_MV. A 10 ps step reads
# the same levels as 5 ps to 1 uV.
STEP = 10e-12
STOP = 30e-9
LATE = (25e-9, 30e-9)
EARLY = (20e-9, 25e-9)
SETTLED_MV = 0.2
PROBE_CURRENT = 1e-6        # A into det and ref for their output resistance

MIM_AREA = 1.5e-15          # F/um2, cap_carea of cap_typ
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SIZING_KEYS = ("limits", "target_mv", "amplifier_sigma_mv", "amplifier_offset_mv", "budget_mv", "samples",
               "ptat_max", "ctat_max", "segments_max")
TABLE_KEYS = ("followers", "replica_followers", "follower_nx", "hold_w", "hold_l", "reference_ptat",
              "reference_ctat", "sizing")
CELLS = ("detector_sink", "detector_replica_sink", "detector_reference")


class SizingError(ValueError):
    """A design the script refuses, or a run that gave no figure."""


# DESIGN
@dataclass(frozen=True)
class Reference:
    ptat: int
    ctat: int
    segments: int


@dataclass(frozen=True)
class Design:
    path: Path
    limits: Path
    table: dict
    cells: dict
    target: float               # V, differential zero-to-peak
    amplifier_sigma: float      # V
    amplifier_offset: dict      # V by corner, det minus ref where the error amplifier balances
    budget: float               # V of differential amplitude
    samples: int
    ptat_max: int
    ctat_max: int
    segments_max: int

    @property
    def reference(self):
        return Reference(self.table["reference_ptat"], self.table["reference_ctat"],
                         self.cells["detector_reference"]["segments"])


def _count(where, value, low):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise SizingError(f"{where} must be a whole number of at least {low}, not {value!r}")
    return value


def _number(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a finite number, not {value!r}")
    if low is not None and value <= low:
        raise SizingError(f"{where} must be more than {low}, not {value}")
    return float(value)


def read_design(path):
    path = Path(path)
    data = tomlfile.read(path, SizingError)
    table = data.get("detector")
    if not isinstance(table, dict) or not isinstance(table.get("sizing"), dict):
        raise SizingError(f"{path}: needs a [detector] and a [detector.sizing] table")
    sizing = table["sizing"]
    for name, keys, given in (("[detector]", TABLE_KEYS, table), ("[detector.sizing]", SIZING_KEYS, sizing)):
        unknown, missing = sorted(set(given) - set(keys)), sorted(set(keys) - set(given))
        if unknown or missing:
            raise SizingError(f"{path}: {name} has unknown keys {unknown} and lacks {missing}")

    for key in ("followers", "replica_followers", "follower_nx"):
        _count(f"[detector] {key}", table[key], 1)
    for key in ("reference_ptat", "reference_ctat"):
        _count(f"[detector] {key}", table[key], 0)
    if table["reference_ptat"] + table["reference_ctat"] == 0:
        raise SizingError(f"{path}: the reference has neither PTAT nor CTAT units")
    for key in ("hold_w", "hold_l"):
        _number(f"[detector] {key}", table[key], 0.0)

    cells = {cell.get("name"): cell for cell in data.get("cell", []) if isinstance(cell, dict)}
    for name in CELLS:
        cell = cells.get(name)
        if cell is None or cell.get("kind") != "res_string" or cell.get("connection", "series") != "series":
            raise SizingError(f"{path}: needs a res_string [[cell]] {name} in series")
        _count(f"{name} segments", cell.get("segments"), 1)

    limits = Path(sizing["limits"])
    if not limits.is_absolute():
        limits = ROOT / limits
    offsets = sizing["amplifier_offset_mv"]
    names = {corner.name for corner in ngspice.corners(limits)}
    if not isinstance(offsets, dict) or set(offsets) != names:
        raise SizingError(f"{path}: amplifier_offset_mv must give one offset for each corner "
                          f"({', '.join(sorted(names))})")
    return Design(
        path=path, limits=limits, table=table, cells={name: cells[name] for name in CELLS},
        target=_number("target_mv", sizing["target_mv"], 0.0) * 1e-3,
        amplifier_sigma=_number("amplifier_sigma_mv", sizing["amplifier_sigma_mv"], -1e-12) * 1e-3,
        amplifier_offset={name: _number(f"amplifier_offset_mv {name}", value) * 1e-3
                          for name, value in offsets.items()},
        budget=_number("budget_mv", sizing["budget_mv"], 0.0) * 1e-3,
        samples=_count("samples", sizing["samples"], 2),
        ptat_max=_count("ptat_max", sizing["ptat_max"], 0),
        ctat_max=_count("ctat_max", sizing["ctat_max"], 0),
        segments_max=_count("segments_max", sizing["segments_max"], 1))


def window(limits):
    """min and max of the amplitude row, in V."""
    data = tomlfile.read(limits, SizingError)
    rows = [row for row in data.get("spec", []) if row.get("name") == "amplitude"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise SizingError(f"{limits}: no amplitude row with min and max")
    return rows[0]["min"] * 1e-3, rows[0]["max"] * 1e-3


# NETLISTS
def render(template, name, ports, variable, table):
    """One part of the block from its template, as the block builder renders it."""
    if name != template:
        raise SizingError(f"{template}.spice.j2 is read for subcircuit {template}, not {name}")
    try:
        return block.render(template, ports, **{variable: table})
    except block.BlockError as error:
        raise SizingError(str(error)) from None


def built_cells(design, prefix, build):
    """Netlists of a section's res_string cells from the build, each checked against the design."""
    data = tomlfile.read(design.path, SizingError)
    texts = []
    for cell in data.get("cell", []):
        name = cell.get("name", "") if isinstance(cell, dict) else ""
        if not name.startswith(f"{prefix}_"):
            continue
        path = Path(build) / "spice" / f"{name}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise SizingError(f"{path}: cannot be read ({error.strerror or error}); build the design first") from None
        if cell.get("kind") == "res_string" and f"{cell.get('segments')} segments" not in text.partition("\n")[0]:
            raise SizingError(f"{path} is not the {cell.get('segments')}-segment string the design draws; "
                              "build the design again")
        texts.append(text)
    return texts


def reference_netlist(design, segments):
    """The reference string with another segment count, as the build would write it."""
    cell = {key: value for key, value in design.cells["detector_reference"].items()
            if key not in ("kind", "ring")}
    cell["segments"] = segments
    try:
        return res_string(**cell).netlist
    except ValueError as error:
        raise SizingError(f"detector_reference: {error}") from None


STAND_IN = """* STAND-IN BIAS
* Ideal PTAT and CTAT currents into one unit device a line. The units carry no mismatch, which
* belongs to the bias cell.
Bvbias vbias 0 V = vdd - 0.10 - 0.3m*(temper - 27)
Bpptat pptat 0 I = 5u*(temper + 273.15)/300.15
Bpctat pctat 0 I = 5u*(1 - 0.0025*(temper - 27))
Bnptat vdd nptat I = 5u*(temper + 273.15)/300.15
Bnctat vdd nctat I = 5u*(1 - 0.0025*(temper - 27))
XBP pptat pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
XBC pctat pctat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
XBNP nptat nptat 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XBNC nctat nctat 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
"""


@dataclass(frozen=True)
class Copy:
    """One detector in the testbench, driven at a differential amplitude."""
    name: str
    amplitude: float            # V, differential zero-to-peak
    det_current: float = 0.0    # A forced into det
    ref_current: float = 0.0    # A forced into ref


def testbench(design, build, copies, reference, bias="stand-in", title="detector testbench"):
    """Deck of detector copies on one bias, with the design's reference replaced by reference."""
    table = dict(design.table, reference_ptat=reference.ptat, reference_ctat=reference.ctat)
    parts = [title, "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    cells = [text for text in built_cells(design, "detector", build)
             if not text.startswith("* rppd string detector_reference,")]
    cells.append(reference_netlist(design, reference.segments))
    if bias == "stand-in":
        parts += ["Venb enb 0 0", STAND_IN]
    elif bias == "block":
        data = tomlfile.read(design.path, SizingError)
        if not isinstance(data.get("bias"), dict) or not data["bias"]:
            raise SizingError(f"{design.path}: the [bias] table is empty, so the block's bias cannot be used")
        cells.append(render(BIAS, BIAS, BIAS_PORTS, "bias", data["bias"]))
        cells += built_cells(design, "bias", build)
        parts += ["Venb enb 0 0", "XB vdd 0 en enb vbias pptat pctat nptat nctat colpitts_bias"]
    else:
        raise SizingError(f"unknown bias {bias!r}, expected stand-in or block")

    parts.append("* COPIES")
    for copy in copies:
        side = copy.amplitude / 2
        drive = f"{side:.6g}*sin(2*pi*{FREQUENCY:g}*time)"
        parts += [f"X{copy.name} vdd 0 en enb p_{copy.name} n_{copy.name} vbias det_{copy.name} "
                  f"ref_{copy.name} pptat pctat nptat nctat {DETECTOR}",
                  f"Vi{copy.name} p_{copy.name} dp_{copy.name} 0",
                  f"Bp{copy.name} dp_{copy.name} 0 V = v(vbias) + {drive}",
                  f"Bn{copy.name} n_{copy.name} 0 V = v(vbias) - {drive}"]
        if copy.det_current:
            parts.append(f"Id{copy.name} 0 det_{copy.name} {copy.det_current:g}")
        if copy.ref_current:
            parts.append(f"Ir{copy.name} 0 ref_{copy.name} {copy.ref_current:g}")
    netlist = "\n".join(parts) + "\n" + "".join(text.rstrip("\n") + "\n" for text in cells)
    return netlist + render(DETECTOR, DETECTOR, PORTS, "detector", table)


# RUNS
def mismatch_text(text):
    """A composed deck with each device library swapped for its mismatch section."""
    swapped, count = re.subn(r"(?m)^(\.lib \S+ (?:mos|res|cap|hbt)_\w+?)$", r"\1_mismatch", text)
    if count != 4:
        raise SizingError(f"the corner header names {count} device libraries, expected 4")
    return swapped


def control(copies, extra=""):
    lines = [".control", "set num_threads=1", f"tran {STEP:g} {STOP:g} {EARLY[0]:g} {STEP:g}"]
    for copy in copies:
        for label, node in (("det", f"det_{copy.name}"), ("rep", f"x{copy.name}.replica"),
                            ("ref", f"ref_{copy.name}")):
            for span, (start, stop) in (("late", LATE), ("early", EARLY)):
                vector = f"{label}_{span}_{copy.name}"
                lines += [f"meas tran {vector} avg v({node}) from={start:g} to={stop:g}",
                          f'echo "{vector} = $&{vector}"']
    return "\n".join(lines) + "\n" + extra + ".endc\n.end\n"


def settled(output, copies, where):
    """det, rep and ref of each copy over the last cycles, once they agree with the cycles before."""
    found = {}
    for copy in copies:
        found[copy.name] = {}
        for label in ("det", "rep", "ref"):
            late = ngspice.figure(output, f"{label}_late_{copy.name}")
            early = ngspice.figure(output, f"{label}_early_{copy.name}")
            if abs(late - early) > SETTLED_MV * 1e-3:
                raise SizingError(f"{label} of copy {copy.name} at {where} moved {abs(late - early) * 1e3:.2f} mV "
                                  f"from {EARLY[0] * 1e9:g}-{EARLY[1] * 1e9:g} to {LATE[0] * 1e9:g}-"
                                  f"{LATE[1] * 1e9:g} ns, so it has not settled")
            found[copy.name][label] = late
    return found


def base_load(path, amplitude):
    """Capacitance and parallel resistance the detector puts on one tank node, from the drive's fundamental."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 4 or len(table) < 100:
        raise SizingError(f"{path}: {table.shape} values, expected 100 or more rows of four columns")
    time, current = table[:, 0], -table[:, 3]
    keep = time >= LATE[0]
    time, current = time[keep], current[keep]
    period = 1 / FREQUENCY
    cycles = math.floor((time[-1] - time[0]) / period + 1e-6)
    if cycles < 4:
        raise SizingError(f"{path}: only {cycles} cycles in the drive's record")
    keep = time <= time[0] + cycles * period + 1e-15
    time, current = time[keep], current[keep]
    omega = 2 * math.pi * FREQUENCY
    span = time[-1] - time[0]
    # The probe's current is positive out of the base, so its sign is turned first.
    quadrature = 2 / span * np.trapezoid(current * np.cos(omega * time), time)
    in_phase = 2 / span * np.trapezoid(current * np.sin(omega * time), time)
    side = amplitude / 2
    capacitance = quadrature / (omega * side)
    resistance = side / in_phase if in_phase > 0 else math.inf
    return capacitance, resistance


# CHARACTERISTIC
@dataclass
class Characteristic:
    corner: ngspice.Corner
    reference: Reference
    amplitude: np.ndarray       # V, differential
    level: np.ndarray           # V, det minus the replica's output
    drop: float                 # V, ref minus the replica's output at the target
    ptat: float                 # A, one PTAT unit at ref
    ctat: float                 # A, one CTAT unit at ref
    segment: float              # Ohm, one reference segment
    det: float                  # V at the target
    replica: float
    det_resistance: float       # Ohm
    ref_resistance: float
    replica_shift: float        # V/A, the replica's output against the reference current
    base_capacitance: float     # F a side, at the target
    base_resistance: float      # Ohm a side

    def current(self, reference):
        return reference.ptat * self.ptat + reference.ctat * self.ctat

    def voltage(self, reference):
        """ref minus the replica's output for another reference, from this run's unit currents and segment."""
        return reference.segments * self.segment * self.current(reference)

    def settles_at(self, reference, offset=0.0):
        """The amplitude at which det stands offset above ref for another reference, or None off the grid.

        The other reference's current moves the replica's output, so its level is shifted by the
        replica's slope measured in this run.
        """
        shift = -self.replica_shift * (self.current(reference) - self.current(self.reference))
        return settling(self.amplitude, self.level + shift, self.voltage(reference) + offset)

    def slope(self, amplitude):
        """d(det - replica)/dA at a differential amplitude."""
        return float(np.interp(amplitude, self.amplitude, np.gradient(self.level, self.amplitude)))


def settling(amplitude, level, voltage):
    if not level[0] <= voltage <= level[-1]:
        return None
    return float(np.interp(voltage, level, amplitude))


UNIT_PROBES = """* PROBES: one PTAT and one CTAT unit at the target copy's ref
Eprobe probe 0 ref_target 0 1
Vpp probe pp 0
XPP pp pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
Vpc probe pc 0
XPC pc pctat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
"""


def characteristic(design, corner, build, work, reference, bias="stand-in", amplitudes=AMPLITUDES_MV):
    """det minus the replica's output against the amplitude at one corner, and the reference's parts."""
    grid = [Copy(f"a{index}", value * 1e-3) for index, value in enumerate(amplitudes)]
    target = Copy("target", design.target)
    probe = Copy("probe", design.target, det_current=PROBE_CURRENT, ref_current=PROBE_CURRENT)
    copies = grid + [target, probe]
    deck = testbench(design, build, copies, reference, bias, f"detector characteristic at {corner.name}")
    deck = deck.replace("* COPIES", UNIT_PROBES + "* COPIES", 1)
    extra = ("meas tran ptat avg i(vpp) from={0:g} to={1:g}\necho \"ptat = $&ptat\"\n"
             "meas tran ctat avg i(vpc) from={0:g} to={1:g}\necho \"ctat = $&ctat\"\n"
             "linearize v(p_target) i(vitarget)\n"
             "wrdata drive.txt v(p_target) i(vitarget)\n").format(*LATE)
    folder = Path(work) / f"characteristic_{corner.name}"
    output = ngspice.run(ngspice.compose(deck + control(copies, extra), corner), folder)
    values = settled(output, copies, corner.name)

    # The probe's source current flows into its positive node, so a unit's current is -i.
    ptat, ctat = -ngspice.figure(output, "ptat"), -ngspice.figure(output, "ctat")
    if ptat <= 0 or ctat <= 0:
        raise SizingError(f"at {corner.name} the probe units carry {ptat:.3g} and {ctat:.3g} A")
    level = np.array([values[copy.name]["det"] - values[copy.name]["rep"] for copy in grid])
    if np.any(np.diff(level) <= 0):
        raise SizingError(f"at {corner.name} det minus the replica does not rise with the amplitude: "
                          + ", ".join(f"{value * 1e3:.2f}" for value in level) + " mV")
    middle = values["target"]
    drop = middle["ref"] - middle["rep"]
    capacitance, resistance = base_load(folder / "drive.txt", design.target)
    return Characteristic(
        corner=corner, reference=reference, amplitude=np.array([copy.amplitude for copy in grid]),
        level=level, drop=drop, ptat=ptat, ctat=ctat,
        segment=drop / (reference.ptat * ptat + reference.ctat * ctat) / reference.segments,
        det=middle["det"], replica=middle["rep"],
        det_resistance=(values["probe"]["det"] - middle["det"]) / PROBE_CURRENT,
        ref_resistance=(values["probe"]["ref"] - middle["ref"]) / PROBE_CURRENT,
        replica_shift=(values["probe"]["rep"] - middle["rep"]) / PROBE_CURRENT,
        base_capacitance=capacitance, base_resistance=resistance)


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def bessel_level(amplitude, temperature):
    """VT ln I0(A/VT) for a differential zero-to-peak amplitude, at equal current densities."""
    thermal = thermal_voltage(temperature)
    side = amplitude / 2 / thermal
    # ln I0(x) = ln(i0e(x)) + x, which stays finite for large x
    return thermal * (math.log(scipy.special.i0e(side)) + side)


# SELECTION
def predicted(characteristics, reference, offsets=None):
    """Amplitude each corner settles at, None where it is off the grid.

    offsets gives the error amplifier's systematic offset (det minus ref at balance) by corner;
    without it the amplifier is perfect.
    """
    offsets = offsets or {}
    return {state.corner.name: state.settles_at(reference, offsets.get(state.corner.name, 0.0))
            for state in characteristics}


def error_of(amplitudes, target):
    if any(value is None for value in amplitudes.values()):
        return math.inf
    return max(abs(value - target) for value in amplitudes.values())


def select(characteristics, target, ptat_max, ctat_max, segments_max, offsets=None):
    """The reference whose worst corner lands nearest the target; fewer units, then fewer segments, on a tie."""
    best, best_key = None, None
    for ptat in range(ptat_max + 1):
        for ctat in range(ctat_max + 1):
            if ptat + ctat == 0:
                continue
            for segments in range(1, segments_max + 1):
                reference = Reference(ptat, ctat, segments)
                error = error_of(predicted(characteristics, reference, offsets), target)
                if not math.isfinite(error):
                    continue
                key = (round(error, 7), ptat + ctat, segments)
                if best_key is None or key < best_key:
                    best, best_key = reference, key
    if best is None:
        raise SizingError("no reference on the grid brings every corner onto the simulated amplitudes")
    return best


# MISMATCH
def monte_carlo(design, build, work, reference, bias, corner, slope, jobs=2):
    """det minus ref at the target in each seed, and their sigma as differential amplitude."""
    copies = [Copy("target", design.target)]
    deck = testbench(design, build, copies, reference, bias, f"detector mismatch at {corner.name}") + control(copies)

    def one(seed):
        text = mismatch_text(ngspice.compose(deck, corner, seed=seed))
        output = ngspice.run(text, Path(work) / f"mismatch_{seed}")
        values = settled(output, copies, f"{corner.name} seed {seed}")["target"]
        return values["det"] - values["ref"]

    seeds = list(range(1, design.samples + 1))
    with ThreadPoolExecutor(jobs) as pool:
        offsets = np.array(list(pool.map(one, seeds)))
    front = float(np.std(offsets, ddof=1))
    return {"corner": corner.name, "seeds": seeds, "offsets": offsets, "front_end": front, "slope": slope,
            "amplitude_front_end": front / slope,
            "amplitude": math.hypot(front, design.amplifier_sigma) / slope}


# SIZING
@dataclass
class Result:
    design: Design
    window: tuple
    bias: str
    solution: Reference
    characteristics: list
    amplitudes: dict
    mismatch: dict
    rounds: int
    refusals: list = field(default_factory=list)


def characteristics_for(design, corners, build, work, reference, bias, jobs=2):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda corner: characteristic(design, corner, build, work, reference, bias),
                             corners))


def size(design, build="build", work="build/sizing/detector", bias="stand-in", rounds=4, mismatch=True):
    corners = ngspice.corners(design.limits)
    low, high = window(design.limits)
    # The reference current flows into the replica's sink, so a pick changes the characteristic it
    # was picked from. Each pick is run in turn until one comes back, and of the references run the
    # one that lands nearest the target on its own run is taken.
    reference, runs = design.reference, {}
    for round_number in range(1, rounds + 1):
        states = characteristics_for(design, corners, build, Path(work) / f"round_{round_number}", reference, bias)
        runs[reference] = states
        pick = select(states, design.target, design.ptat_max, design.ctat_max, design.segments_max,
                      design.amplifier_offset)
        print(f"round {round_number}: {describe(reference)} picks {describe(pick)}", file=sys.stderr)
        if pick in runs:
            break
        reference = pick
    else:
        raise SizingError(f"the reference did not settle in {rounds} rounds (last {describe(reference)})")
    solution = min(runs, key=lambda run: (error_of(predicted(runs[run], run, design.amplifier_offset),
                                                   design.target), run.ptat + run.ctat, run.segments))
    states = runs[solution]

    amplitudes = predicted(states, solution, design.amplifier_offset)
    typical = next((state for state in states if state.corner.process == "tt"), states[0])
    result = Result(design, (low, high), bias, solution, states, amplitudes, {}, round_number)
    if mismatch:
        result.mismatch = monte_carlo(design, build, Path(work) / "mismatch", solution, bias, typical.corner,
                                      typical.slope(design.target))
    result.refusals = judge(result)
    return result


def describe(reference):
    return f"{reference.segments} segments, {reference.ptat} PTAT and {reference.ctat} CTAT units"


def judge(result):
    design, refusals = result.design, []
    if design.reference != result.solution:
        drawn, found = design.reference, result.solution
        refusals.append(f"the reference is drawn as {drawn.segments} segments with {drawn.ptat} PTAT and "
                        f"{drawn.ctat} CTAT units, the sizing gives {found.segments} segments with "
                        f"{found.ptat} PTAT and {found.ctat} CTAT units")
    low, high = result.window
    for name, amplitude in result.amplitudes.items():
        if amplitude is None or not low <= amplitude <= high:
            shown = "off the simulated amplitudes" if amplitude is None else f"{amplitude * 1e3:.1f} mV"
            refusals.append(f"at {name} the loop settles at {shown}, outside {low * 1e3:g} to {high * 1e3:g} mV")
    if result.mismatch and result.mismatch["amplitude"] >= design.budget:
        refusals.append(f"the amplitude's mismatch sigma is {result.mismatch['amplitude'] * 1e3:.2f} mV, "
                        f"not under {design.budget * 1e3:g} mV")
    return refusals


# REPORT
def psp_count(table):
    return int(table["reference_ptat"] > 0) + int(table["reference_ctat"] > 0)


def report(result):
    design, solution = result.design, result.solution
    table = design.table
    lines = [f"Generated by python -m caplib.sizing.detector; do not edit.", "",
             f"Detector sizing of {design.path.name}, bias: {result.bias}", ""]
    if result.bias == "stand-in":
        lines += ["The bias lines come from ideal 5 uA PTAT and CTAT sources into unit devices without "
                  "mismatch, and vbias from a source at vdd - 0.10 V - 0.3 mV/K.", ""]
    lines += ["Characteristic, det minus the replica's output (mV), reference in place:", ""]
    header = "  A (mV)  " + "".join(f"{state.corner.name:>11}" for state in result.characteristics)
    lines.append(header)
    first = result.characteristics[0]
    for index, amplitude in enumerate(first.amplitude):
        lines.append(f"  {amplitude * 1e3:6.1f}  " + "".join(f"{state.level[index] * 1e3:11.2f}"
                                                             for state in result.characteristics))
    lines.append("  law     " + "".join(f"{bessel_level(design.target, state.corner.temp) * 1e3:11.2f}"
                                        for state in result.characteristics)
                 + f"   (VT ln I0 at {design.target * 1e3:g} mV)")
    resistance = solution.segments * first.segment
    lines += ["", f"Reference: {solution.segments} segments ({resistance:.0f} Ohm at {first.corner.name}), "
                  f"{solution.ptat} PTAT and {solution.ctat} CTAT units "
                  f"(the design draws {design.reference.segments}, {design.reference.ptat} and "
                  f"{design.reference.ctat}); {result.rounds} round(s)", ""]
    lines.append("The loop settles where det stands the error amplifier's systematic offset above ref.")
    lines.append("  corner      T (C)  ref-rep (mV)  offset (mV)  settles at (mV)  det (V)  ref (V)  r_det (Ohm)  "
                 "r_ref (Ohm)  tau (ns)  base (fF)  base (kOhm)")
    hold = MIM_AREA * table["hold_w"] * table["hold_l"]
    for state in result.characteristics:
        amplitude = result.amplitudes[state.corner.name]
        shown = "off grid" if amplitude is None else f"{amplitude * 1e3:.1f}"
        offset = design.amplifier_offset.get(state.corner.name, 0.0)
        lines.append(f"  {state.corner.name:<10} {state.corner.temp:6g}  {state.voltage(solution) * 1e3:12.2f}  "
                     f"{offset * 1e3:11.2f}  {shown:>15}  {state.det:7.3f}  {state.replica + state.voltage(solution):7.3f}  "
                     f"{state.det_resistance:11.0f}  {state.ref_resistance:11.0f}  "
                     f"{state.det_resistance * hold * 1e9:8.2f}  {state.base_capacitance * 1e15:9.1f}  "
                     f"{state.base_resistance / 1e3:11.1f}")
    if result.mismatch:
        mismatch = result.mismatch
        lines += ["", f"Mismatch at {mismatch['corner']}, seeds 1 to {len(mismatch['seeds'])}: det minus ref sigma {mismatch['front_end'] * 1e3:.2f} mV, "
                      f"{mismatch['amplitude_front_end'] * 1e3:.2f} mV of amplitude at {mismatch['slope']:.3f} mV/mV; with the error amplifier's "
                      f"{design.amplifier_sigma * 1e3:g} mV, {mismatch['amplitude'] * 1e3:.2f} mV "
                      f"(budget {design.budget * 1e3:g} mV)"]
    sink = design.cells["detector_sink"]
    sink = string_resistance(sink["width"], sink["length"], sink["segments"], "series")
    lines += ["", f"Hold capacitor {hold * 1e12:.2f} pF: tau is r_det times it; with the followers off "
                  f"it droops through the sink's {sink / 1e3:.1f} kOhm with {sink * hold * 1e9:.1f} ns."]
    npn = 2 * table["followers"] + table["replica_followers"]
    rppd = sum(design.cells[name]["segments"] + 2 * design.cells[name].get("dummies", 1) for name in CELLS)
    lines += ["", f"Devices: {psp_count(table)} PSP, {npn} npn13G2, {rppd} rppd, 1 cap_cmim "
                  f"({hold * 1e12:.2f} pF)"]
    lines += ["", "Verdict:"]
    if result.refusals:
        lines += [f"  refused: {refusal}" for refusal in result.refusals]
        if design.reference != solution:
            lines += ["  proposal: [detector] reference_ptat = "
                      f"{solution.ptat}, reference_ctat = {solution.ctat}; detector_reference segments = "
                      f"{solution.segments}"]
    else:
        lines.append("  the drawn reference is the solution, every corner settles inside the window and "
                     "the mismatch is inside its budget")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--build", default="build")
    parser.add_argument("--work", default="build/sizing/detector", help="folder of the ngspice runs")
    parser.add_argument("--bias", choices=("stand-in", "block"), default="stand-in",
                        help="the testbench's bias: ideal stand-in sources or the block's colpitts_bias")
    parser.add_argument("--no-mismatch", action="store_true", help="leave out the Monte Carlo")
    args = parser.parse_args(argv)
    try:
        design = read_design(args.design)
        result = size(design, args.build, args.work, args.bias, mismatch=not args.no_mismatch)
    except (SizingError, ngspice.NgspiceError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print(report(result))
    for refusal in result.refusals:
        print(f"detector: refused: {refusal}", file=sys.stderr)
    return 1 if result.refusals else 0


if __name__ == "__main__":
    sys.exit(main())
