"""Amplitude loop of the Colpitts oscillator, loop gain and settling: python -m caplib.sizing.loop DESIGN."""

import argparse
import logging
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caplib import envelope, ngspice, osc, tomlfile
from caplib.blocks import colpitts as block

ROOT = Path(__file__).resolve().parents[2]
PORTS = {f"colpitts_{part}": " ".join(ports) for part, ports in block.PARTS.items()}

# SETTLING
SETTLE_STOP = 500e-9        # s, as the osc bench
SETTLE_STEP = 10e-12
SETTLE_BAND = 0.005
SETTLE_LIMIT = 250e-9
FINAL_WINDOW = 20e-9        # the amplitude's final value, as the osc bench
STEADY_WINDOW = 100e-9      # tail current and detector levels carried into the loop-gain runs
MIN_CYCLES = 10

# LOOP GAIN
# Seven tones on a 2 MHz grid share one run a corner. Each moves the tail by only 1.5 %, since
# products of two tones can land on a third and must stay far under it.
TONE_BASE = 2e6             # Hz
TONE_INDICES = (1, 2, 3, 5, 7, 10, 15)
TONE_DEPTH = 0.015
TONE_START = 200e-9         # s, the envelope has settled at the steady tail by then
TONE_STEP = 10e-12
MARGIN_MIN = 60.0           # degrees at the highest-gain corner

# COST
COST_STOP = 500e-9
COST_STEPS = (20e-12, 5e-12)

MISMATCH_SEEDS = 20
SERVO_GAIN = 1e3            # V/A
SERVO_ROUNDS = 6
SERVO_TOLERANCE = 0.01


class LoopError(ValueError):
    """A design, a run or a waveform that gives no loop figure."""


# DESIGN
@dataclass(frozen=True)
class Design:
    path: Path
    limits: Path
    amp: dict
    cells: list
    clamp: float                # A into the tail at the clamp
    load: float                 # F on each output


def read_design(path):
    path = Path(path)
    data = tomlfile.read(path, LoopError)
    amp, sizing = data.get("amp"), data.get("sizing")
    if not isinstance(amp, dict) or not amp:
        raise LoopError(f"{path}: no [amp] table")
    if not isinstance(sizing, dict):
        raise LoopError(f"{path}: no [sizing] table")
    try:
        limits = Path(sizing["limits"])
        clamp = float(sizing["tail_ma"]) * 1e-3
        load = float(sizing["load_ff"]) * 1e-15
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"{path}: [sizing] lacks limits, tail_ma or load_ff ({error})") from None
    if not limits.is_absolute():
        limits = ROOT / limits
    cells = [cell["name"] for cell in data.get("cell", [])
             if isinstance(cell, dict) and str(cell.get("name", "")).startswith("amp_")]
    return Design(path, limits, amp, cells, clamp, load)


# NETLISTS
STANDIN_BIAS = """* stand-in bias: ideal PTAT and CTAT currents into one unit device a line
.subckt colpitts_bias vdd vss en enb vbias pptat pctat nptat nctat
Benb enb vss V = v(vdd, vss) * u(0.6 - v(en, vss))
Bvbias vbias vss V = u(v(en, vss) - 0.6) * (v(vdd, vss) - 0.10 - 0.3m*(temper - 27))
Bpp pptat vss I = u(v(en, vss) - 0.6) * 5u*(temper + 273.15)/300.15
Bpc pctat vss I = u(v(en, vss) - 0.6) * 5u*(1 - 0.0025*(temper - 27))
Bnp vdd nptat I = u(v(en, vss) - 0.6) * 5u*(temper + 273.15)/300.15
Bnc vdd nctat I = u(v(en, vss) - 0.6) * 5u*(1 - 0.0025*(temper - 27))
XPP pptat pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XPC pctat pctat vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XQP nptat nptat vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQC nctat nctat vss vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends colpitts_bias
"""

STANDIN_DETECTOR = """* stand-in detector: followers on the outputs into a hold capacitor, a replica at vbias
.subckt colpitts_detector vdd vss en enb outp outn vbias det ref pptat pctat nptat nctat
XQ1 vdd outp det vss npn13G2 Nx=1 le=0.9u we=0.07u m=2
XQ2 vdd outn det vss npn13G2 Nx=1 le=0.9u we=0.07u m=2
XCH det vss cap_cmim w=17.5u l=17.5u
XQS det nptat vss vss npn13G2 Nx=1 le=0.9u we=0.07u m=4
XQR vdd vbias replica vss npn13G2 Nx=1 le=0.9u we=0.07u m=4
XQT replica nptat vss vss npn13G2 Nx=1 le=0.9u we=0.07u m=4
Bref ref replica V = 48.2m - 80u*(temper - 27)
.ends colpitts_detector
"""


def amp_netlist(design, build):
    """The amplifier's subcircuit after the netlists of its own resistor cells."""
    parts = []
    for name in design.cells:
        path = Path(build) / "spice" / f"{name}.spice"
        try:
            parts.append(path.read_text().rstrip("\n") + "\n")
        except OSError as error:
            raise LoopError(f"{path}: cannot be read ({error.strerror or error}); run make views") from None
    try:
        text = block.render("colpitts_amp", block.PARTS["amp"], amp=design.amp)
    except block.BlockError as error:
        raise LoopError(str(error)) from None
    return "\n".join(parts) + "\n" + text


def subcircuits(text):
    """Each subcircuit of a netlist by name, from its .subckt line to its .ends line."""
    found, name, lines = {}, None, []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words[:1] == [".ends"]:
                found[name] = "".join(lines)
                name = None
    return found


def neighbours(build):
    """Netlists of the bias and the detector: from the built block where it exists, else the stand-ins.

    Each part comes with the resistor cells named after its table (bias_*, detector_*).
    """
    path = Path(build) / "spice" / "colpitts.spice"
    if not path.is_file():
        return {"colpitts_bias": (STANDIN_BIAS, "stand-in"), "colpitts_detector": (STANDIN_DETECTOR, "stand-in")}
    blocks = subcircuits(path.read_text())
    chosen = {}
    for name in ("colpitts_bias", "colpitts_detector"):
        if name not in blocks:
            raise LoopError(f"{path} holds no {name}")
        prefix = name.split("_", 1)[1] + "_"
        cells = [text for key, text in blocks.items() if key.startswith(prefix)]
        chosen[name] = ("".join(cells) + blocks[name], "built")
    return chosen


def check_ports(name, text):
    """The subcircuit name in text must have the block's port list for it."""
    try:
        ports = " ".join(block.subckt_ports(text, name))
    except block.BlockError as error:
        raise LoopError(str(error)) from None
    if ports != PORTS[name]:
        raise LoopError(f"{name} has ports {ports}, the block needs {PORTS[name]}")


@dataclass
class Netlists:
    folder: Path
    includes: list
    sources: dict = field(default_factory=dict)


def write_netlists(design, build, work):
    """Every subcircuit the benches include, written once into the work folder."""
    folder = Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    build = Path(build)
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts_core.spice"]
    for path in includes:
        if not path.is_file():
            raise LoopError(f"{path}: missing; run make views models")
    amp = amp_netlist(design, build)
    check_ports("colpitts_amp", amp)
    (folder / "colpitts_amp.spice").write_text(amp)
    sources = {}
    for name, (text, source) in neighbours(build).items():
        check_ports(name, text)
        (folder / f"{name}.spice").write_text(text)
        sources[name] = source
    names = ("colpitts_bias", "colpitts_detector", "colpitts_amp")
    return Netlists(folder, includes + [folder / f"{name}.spice" for name in names], sources)


SUPPLIES = """Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
XB vdd 0 en enb vbias pptat pctat nptat nctat colpitts_bias
"""

CORE = """Vsense tail tailin 0
XC vcc 0 outp outn vbias tailin colpitts_core
Cloadp outp 0 {load}
Cloadn outn 0 {load}
Ikick outn outp pulse(0 {kick/50p} 1n 10p 10p 40p 1)
"""


def closed_loop_deck(design, step, stop, save):
    return ("colpitts amplitude loop from the enabled operating point\n"
            ".param kick=50f\n" + SUPPLIES
            + "XD vdd 0 en enb outp outn vbias det ref pptat pctat nptat nctat colpitts_detector\n"
            + "XA vdd 0 en enb det ref tail pptat pctat nptat nctat colpitts_amp\n"
            + CORE.replace("{load}", f"{design.load:g}")
            + ".control\nset num_threads=1\nset filetype=binary\n"
            + f"save {' '.join(save)}\ntran {step:g} {stop:g} 0 {step:g}\n"
            + f"write loop.raw {' '.join(save)}\n.endc\n.end\n")


def tone_deck(design, tail):
    """Core and detector with an ideal tail at the steady current, modulated by the tones from TONE_START.

    The amplifier loads det and ref as in the loop, its own tail output into a spare source.
    """
    tones = " + ".join(f"sin({2 * math.pi * TONE_BASE * index:.9g}*(time - {TONE_START:g}) + {phase:.6g})"
                       for index, phase in zip(TONE_INDICES, tone_phases()))
    stop = TONE_START + 1 / TONE_BASE
    return ("colpitts envelope under a modulated tail\n"
            ".param kick=50f\n" + SUPPLIES
            + "XD vdd 0 en enb outp outn vbias det ref pptat pctat nptat nctat colpitts_detector\n"
            + "XA vdd 0 en enb det ref spare pptat pctat nptat nctat colpitts_amp\nVspare spare 0 0.5\n"
            + f"Btail vdd tail I = {tail:.6g} * (1 + {TONE_DEPTH:g} * u(time - {TONE_START:g}) * ({tones}))\n"
            + CORE.replace("{load}", f"{design.load:g}")
            + ".control\nset num_threads=1\nset filetype=binary\n"
            + f"save v(det) v(ref) i(vsense) v(outp) v(outn)\ntran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}\n"
            + "write tones.raw v(det) v(ref) i(vsense) v(outp) v(outn)\n.endc\n.end\n")


def tone_phases():
    """Fixed phases that keep the crest of the sum low."""
    return [math.pi * index * index / len(TONE_INDICES) for index in range(len(TONE_INDICES))]


def amp_deck(tail, ref, analysis, offset=0.0):
    """The amplifier alone, det held by a servo that sets the tail current; the servo is open above DC.

    The servo's gain is kept low so that the operating point converges, and offset, the amplifier's
    own from an earlier round, leaves it a small error to correct.
    """
    return ("colpitts error amplifier at its operating point\n" + SUPPLIES
            + f"Vref ref 0 {ref:.6g}\n"
            + f"Vservo origin 0 {ref + offset - SERVO_GAIN * tail:.6g}\n"
            + f"Hservo servo origin Vsense {SERVO_GAIN:g}\n"
            + "Lservo servo held 1e6\nCservo held 0 1\n"
            + "Vdet det held dc 0 ac 1\n"
            + f".nodeset v(det)={ref + offset:.6g} v(held)={ref + offset:.6g} v(servo)={ref + offset:.6g}\n"
            + "XA vdd 0 en enb det ref tail pptat pctat nptat nctat colpitts_amp\n"
            + "Vsense tail tailin 0\nXC vcc 0 outp outn vbias tailin colpitts_core\n"
            + ".control\nset num_threads=1\n" + analysis + ".endc\n.end\n")


# MEASUREMENTS
def amplitude_envelope(time, differential):
    """Time and zero-to-peak amplitude of each whole cycle."""
    cycles = envelope.envelope(time, differential)
    if len(cycles) < MIN_CYCLES:
        raise LoopError(f"only {len(cycles)} cycles in the run, {MIN_CYCLES} are needed")
    return cycles.time, cycles.amplitude


def settling(time, amplitude, band=SETTLE_BAND, window=FINAL_WINDOW):
    """Final amplitude (mean over the last window) and the time the envelope stays within band of it."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.shape != amplitude.shape or len(time) < MIN_CYCLES:
        raise LoopError(f"{len(amplitude)} envelope points, {MIN_CYCLES} or more are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(amplitude))):
        raise LoopError("the envelope holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise LoopError("the envelope's time does not rise")
    last = time >= time[-1] - window
    if np.count_nonzero(last) < 3:
        raise LoopError(f"only {np.count_nonzero(last)} envelope points in the final {window * 1e9:g} ns")
    final = float(amplitude[last].mean())
    if not final > 0:
        raise LoopError(f"the final amplitude is {final:.4g} V")
    settled = envelope.settling_time(time, amplitude, final, band)
    if settled is None:
        raise LoopError(f"the envelope ends outside {band * 100:g} % of {final * 1e3:.4g} mV")
    return final, settled


def tone_response(time, wave, frequencies, start):
    """Complex amplitude of each frequency in the wave from start on, by least squares.

    A constant and a ramp are fitted with the tones, so a slow drift leaves them alone.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 4 * len(frequencies) + 2:
        raise LoopError(f"only {np.count_nonzero(keep)} samples after {start * 1e9:g} ns for the tone fit")
    if not np.all(np.isfinite(wave[keep])):
        raise LoopError("the wave holds NaN or infinite samples")
    t = time[keep] - start
    span = t[-1]
    # trapezoid weights, since the run's steps are not even
    weights = np.zeros_like(t)
    weights[1:] += np.diff(t) / 2
    weights[:-1] += np.diff(t) / 2
    columns = [np.ones_like(t), t / span]
    for frequency in frequencies:
        columns += [np.sin(2 * math.pi * frequency * t), np.cos(2 * math.pi * frequency * t)]
    matrix = np.stack(columns, axis=1) * np.sqrt(weights)[:, None]
    solution, *_ = np.linalg.lstsq(matrix, wave[keep] * np.sqrt(weights), rcond=None)
    sines, cosines = solution[2::2], solution[3::2]
    # a sin(wt) + b cos(wt) is A sin(wt + phi) with phasor A exp(j phi) = a + jb
    return sines + 1j * cosines


def crossover(frequency, transfer):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain sampled at rising frequencies.

    Magnitude and phase are interpolated linearly in log frequency. The phase is unwrapped from the
    lowest frequency, whose phase is taken in (-360, 0] degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or len(frequency) < 2:
        raise LoopError("the loop gain needs two or more frequencies with one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise LoopError("the loop gain holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the loop gain's frequencies must be positive and rising")
    if np.any(transfer == 0):
        raise LoopError("the loop gain is zero at some frequency")
    magnitude = np.log(np.abs(transfer))
    phase = np.unwrap(np.angle(transfer))
    phase -= 2 * math.pi * math.ceil(phase[0] / (2 * math.pi))
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is {np.exp(magnitude[0]):.3g} at {frequency[0] / 1e6:g} MHz, "
                        "under 1 at the lowest frequency")
    below = np.flatnonzero(magnitude <= 0)
    if not len(below):
        raise LoopError(f"the loop gain is still {np.exp(magnitude[-1]):.3g} at {frequency[-1] / 1e6:g} MHz")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logarithm = np.log(frequency)
    unity = math.exp(logarithm[index - 1] + share * (logarithm[index] - logarithm[index - 1]))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return unity, 180 + math.degrees(angle)


@dataclass
class LoopGain:
    corner: str
    frequency: np.ndarray
    transfer: np.ndarray
    unity: float
    margin: float

    @property
    def gain(self):
        """Magnitude at the lowest frequency, which ranks the corners."""
        return float(abs(self.transfer[0]))


def loop_gain(corner, frequency, transfer):
    unity, margin = crossover(frequency, transfer)
    return LoopGain(corner, np.asarray(frequency, dtype=float), np.asarray(transfer, dtype=complex),
                    unity, margin)


def judge(gains, settles, margin_min=MARGIN_MIN, limit=SETTLE_LIMIT):
    """Refusals: the margin at the highest-gain corner, and every corner's settling time."""
    if not gains:
        raise LoopError("no loop gain to judge")
    refusals = []
    frequencies = {tuple(np.round(gain.frequency, 3)) for gain in gains}
    if len(frequencies) != 1:
        raise LoopError("the corners' loop gains are sampled at different frequencies")
    highest = max(gains, key=lambda gain: gain.gain)
    if highest.margin < margin_min:
        refusals.append(f"the phase margin at {highest.corner}, the highest-gain corner, is "
                        f"{highest.margin:.1f} degrees, under {margin_min:g}")
    for corner, time in settles.items():
        if time > limit:
            refusals.append(f"at {corner} the amplitude settles to {SETTLE_BAND * 100:g} % in "
                            f"{time * 1e9:.0f} ns, over {limit * 1e9:g} ns")
    return highest, refusals


# RUNS
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime


def run_closed_loop(design, netlists, corner, work, step=SETTLE_STEP, stop=SETTLE_STOP, name="settle"):
    save = ["v(outp)", "v(outn)", "v(det)", "v(ref)", "v(xa.integ)", "i(vsense)", "i(vcc)"]
    deck = closed_loop_deck(design, step, stop, save)
    folder = Path(work) / f"{name}_{corner.name}"
    before = cpu_seconds()
    ngspice.run(ngspice.compose(deck, corner, netlists.includes), folder)
    return folder / "loop.raw", cpu_seconds() - before


def read_closed_loop(raw):
    vectors = {"outp": "v(outp)", "outn": "v(outn)", "det": "v(det)", "ref": "v(ref)",
               "integ": "v(xa.integ)", "tail": ("i(vsense)", "vsense#branch")}
    try:
        return envelope.read_raw(raw, vectors)
    except envelope.WaveformError as error:
        raise LoopError(str(error)) from None


@dataclass
class Settle:
    corner: str
    final: float                # V
    time: float                 # s
    peak: float                 # V, largest amplitude on the way
    clamp: float                # A into the tail at the enabled operating point
    tail: float                 # A, steady
    ref: float                  # V, steady
    det: float
    drift: float = math.nan     # over the osc bench's last 200 ns
    frequency: float = math.nan


def measure_settle(corner, raw):
    time, waves = read_closed_loop(raw)
    try:
        cycles, amplitude = amplitude_envelope(time, waves["outp"] - waves["outn"])
    except envelope.WaveformError as error:
        raise LoopError(f"{raw}: {error}") from None
    final, settled = settling(cycles, amplitude)
    end = time[-1]
    try:
        steady = [envelope.average(time, waves[key], end - STEADY_WINDOW, end) for key in ("tail", "ref", "det")]
    except envelope.WaveformError as error:
        raise LoopError(f"{raw}: {error}") from None
    try:
        figures, drift = osc.measure(raw)
    except (osc.OscError, envelope.WaveformError) as error:
        raise LoopError(str(error)) from None
    return Settle(corner, final, settled, float(amplitude.max()), float(waves["tail"][0]), *steady,
                  drift=drift, frequency=figures["freq_ghz"] * 1e9)


def run_tones(design, netlists, corner, settle, work):
    folder = Path(work) / f"tones_{corner.name}"
    ngspice.run(ngspice.compose(tone_deck(design, settle.tail), corner, netlists.includes), folder)
    return folder / "tones.raw"


def envelope_transfer(raw, tail):
    """det over the tail current at each tone, in V/A, from a tone run."""
    vectors = {"det": "v(det)", "tail": ("i(vsense)", "vsense#branch")}
    try:
        time, waves = envelope.read_raw(raw, vectors)
    except envelope.WaveformError as error:
        raise LoopError(str(error)) from None
    frequencies = TONE_BASE * np.array(TONE_INDICES, dtype=float)
    det = tone_response(time, waves["det"], frequencies, TONE_START)
    current = tone_response(time, waves["tail"], frequencies, TONE_START)
    expected = tail * TONE_DEPTH
    if np.any(np.abs(np.abs(current) / expected - 1) > 0.05):
        raise LoopError(f"{raw}: the tail's tones are not the {expected * 1e6:.3g} uA the bench drives")
    return frequencies, det / current


def amp_transfer(netlists, corner, settle, frequencies, work):
    """Tail current over det at each frequency, in A/V, and the amplifier's operating point."""
    lines = "\n".join(f"ac lin 1 {f:.9g} {f:.9g}\nlet hr = real(i(vsense))\nlet hi = imag(i(vsense))\n"
                      f"echo \"re{index} = $&hr\"\necho \"im{index} = $&hi\""
                      for index, f in enumerate(frequencies))
    analysis = ("op\necho \"offset = $&v(det)\"\necho \"tail_dc = $&i(vsense)\"\n"
                "echo \"integ = $&v(xa.integ)\"\n" + lines + "\n")
    output = servo_run(netlists, corner, settle, analysis, Path(work) / f"amp_{corner.name}")
    values = ngspice.figures(output)
    try:
        transfer = np.array([values[f"re{index}"][0] + 1j * values[f"im{index}"][0]
                             for index in range(len(frequencies))])
    except (KeyError, IndexError):
        raise LoopError(f"the amplifier run at {corner.name} printed no transfer") from None
    return transfer, ngspice.figure(output, "offset") - settle.ref, ngspice.figure(output, "integ")


def servo_run(netlists, corner, settle, analysis, folder, seed=1, mismatch=False):
    """The analysis on the amplifier deck once the servo holds the tail within SERVO_TOLERANCE.

    Each round puts the offset of the round before into the servo.
    """
    def text(offset, control):
        composed = ngspice.compose(amp_deck(settle.tail, settle.ref, control, offset), corner,
                                   netlists.includes, seed=seed)
        if mismatch:
            library = f" mos_{corner.process}\n"
            if library not in composed:
                raise LoopError(f"the header names no mos_{corner.process} library")
            composed = composed.replace(library, f" mos_{corner.process}_mismatch\n", 1)
        return composed

    offset = 0.0
    probe = "op\necho \"offset = $&v(det)\"\necho \"tail_dc = $&i(vsense)\"\n"
    for attempt in range(SERVO_ROUNDS):
        output = ngspice.run(text(offset, probe), Path(folder) / f"round{attempt}")
        if abs(ngspice.figure(output, "tail_dc") / settle.tail - 1) < SERVO_TOLERANCE:
            return ngspice.run(text(offset, analysis), Path(folder) / "analysis")
        offset = ngspice.figure(output, "offset") - settle.ref
    raise LoopError(f"the servo did not set {settle.tail * 1e6:.4g} uA at {corner.name} in {SERVO_ROUNDS} rounds")


def mismatch_offsets(netlists, corner, settle, work, seeds=MISMATCH_SEEDS):
    """det minus ref at the servo's balance for each seed of the kit's MOS mismatch."""
    analysis = "op\necho \"offset = $&v(det)\"\n"

    def one(seed):
        output = servo_run(netlists, corner, settle, analysis,
                           Path(work) / f"mismatch_{corner.name}" / f"seed{seed}", seed, mismatch=True)
        return ngspice.figure(output, "offset") - settle.ref

    return np.array(parallel(one, range(1, seeds + 1)))


# REPORT
def device_counts(text):
    """Instances of PSP MOS, npn13G2 and cap_cmim in the amplifier's subcircuit."""
    body = text[text.index(".subckt colpitts_amp"):]
    counts = {"PSP": 0, "npn13G2": 0, "cap_cmim": 0}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            counts["PSP"] += 1
        elif "npn13G2" in words:
            counts["npn13G2"] += 1
        elif "cap_cmim" in words:
            counts["cap_cmim"] += 1
    return counts


def report(design, netlists, settles, gains, amps, highest, refusals, offsets=None, costs=None):
    lines = ["Generated by python -m caplib.sizing.loop; do not edit.", "", "Colpitts amplitude loop", ""]
    lines += [f"{name}: {source}" for name, source in netlists.sources.items()]
    counts = device_counts((netlists.folder / "colpitts_amp.spice").read_text())
    lines.append("colpitts_amp: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()))
    lines += ["", f"{'corner':10} {'clamp uA':>15} {'steady uA':>10} {'final mV':>9} {'peak mV':>8} "
              f"{'settle ns':>10} {'drift %':>8} {'GHz':>6} {'UGF MHz':>8} {'margin':>7} {'gain':>6}"]
    for gain in gains:
        settle = settles[gain.corner]
        lines.append(f"{gain.corner:10} {settle.clamp * 1e6:7.1f} ({(settle.clamp / design.clamp - 1) * 100:+4.1f} %) "
                     f"{settle.tail * 1e6:10.1f} "
                     f"{settle.final * 1e3:9.2f} {settle.peak * 1e3:8.0f} {settle.time * 1e9:10.1f} "
                     f"{settle.drift * 100:8.3f} {settle.frequency / 1e9:6.3f} "
                     f"{gain.unity / 1e6:8.2f} {gain.margin:7.1f} {gain.gain:6.2f}")
    lines += ["", "loop gain (magnitude, phase in degrees) at each tone"]
    for gain in gains:
        cells = "  ".join(f"{f / 1e6:g}M {abs(t):.3g}/{math.degrees(np.angle(t)):.0f}"
                          for f, t in zip(gain.frequency, gain.transfer))
        lines.append(f"{gain.corner:10} {cells}")
    for corner, (offset, integ) in amps.items():
        lines.append(f"{corner:10} systematic offset {offset * 1e3:.3f} mV, integrating node {integ:.3f} V")
    lines.append(f"highest-gain corner: {highest.corner}")
    if offsets is not None:
        lines.append(f"offset over {len(offsets)} seeds at tt: mean {offsets.mean() * 1e3:.3f} mV, "
                     f"sigma {offsets.std(ddof=1) * 1e3:.3f} mV")
    for step, seconds in (costs or {}).items():
        lines.append(f"0.5 us closed-loop run at {step * 1e12:g} ps: {seconds:.1f} s user CPU")
    lines += [f"refused: {refusal}" for refusal in refusals] or ["the loop meets its margin and settling"]
    return "\n".join(lines) + "\n"


def parallel(function, items, workers=2):
    """function over items, at most workers ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--build", default="build")
    parser.add_argument("--work", default="build/loop", help="folder of the ngspice runs")
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--mismatch", action="store_true", help=f"the offset over {MISMATCH_SEEDS} seeds at tt")
    parser.add_argument("--cost", action="store_true", help="CPU time of a 0.5 us run at 20 and 5 ps at tt")
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").addHandler(logging.NullHandler())
    try:
        design = read_design(args.design)
        corners = ngspice.corners(design.limits)
        if args.corner:
            corners = [ngspice.corner_named(design.limits, name) for name in args.corner]
        netlists = write_netlists(design, args.build, Path(args.work) / "netlists")

        def settle(corner):
            raw, _ = run_closed_loop(design, netlists, corner, args.work)
            return measure_settle(corner.name, raw)

        settles = {item.corner: item for item in parallel(settle, corners)}
        raws = parallel(lambda corner: run_tones(design, netlists, corner, settles[corner.name], args.work), corners)
        gains, amps = [], {}
        for corner, raw in zip(corners, raws):
            frequencies, envelope_part = envelope_transfer(raw, settles[corner.name].tail)
            amp_part, offset, integ = amp_transfer(netlists, corner, settles[corner.name], frequencies, args.work)
            # the loop is broken at the tail current, and det rising must lower it
            gains.append(loop_gain(corner.name, frequencies, -amp_part * envelope_part))
            amps[corner.name] = (offset, integ)
        highest, refusals = judge(gains, {name: item.time for name, item in settles.items()})
        offsets = costs = None
        if args.mismatch:
            tt = ngspice.corner_named(design.limits, "tt")
            offsets = mismatch_offsets(netlists, tt, settles.get("tt") or settle(tt), args.work)
        if args.cost:
            tt = ngspice.corner_named(design.limits, "tt")
            costs = {step: run_closed_loop(design, netlists, tt, args.work, step, COST_STOP,
                                           f"cost{step * 1e12:g}ps")[1] for step in COST_STEPS}
    except (LoopError, ngspice.NgspiceError, envelope.WaveformError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(report(design, netlists, settles, gains, amps, highest, refusals, offsets, costs), end="")
    for refusal in refusals:
        print(f"loop: refused: {refusal}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
