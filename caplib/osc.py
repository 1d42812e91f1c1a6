"""Frequency, amplitude, core current and settling of the oscillator's osc bench: python -m caplib.osc [RAW]."""

import argparse
import logging
import math
import sys

import numpy as np

from caplib import envelope as env
from caplib import runfolder

WINDOW = 200e-9  # frequency, current and drift
AMPLITUDE_WINDOW = 20e-9
DRIFT_LIMIT = 0.01
VECTORS = {"outp": "v(outp)", "outn": "v(outn)", "icc": ("i(vcc)", "vcc#branch")}


class OscError(ValueError):
    """An osc run that gives no figure."""


def trapezoid_frequency(time, start, stop, frequency):
    """The frequency a run at infinitely fine steps would read, from one read at the run's own steps.

    The trapezoidal rule turns a tank's frequency f into atan(pi f h) / (pi h) at a step h, so a
    20 ps step reads 2 GHz about 0.5 % low. The reading is pulled back with the steps of the window,
    whose effective h is sqrt(sum h^3 / sum h), as the phase lost in each step goes with h^3.
    """
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    if len(steps) < 2 or np.any(steps <= 0):
        raise OscError(f"the window from {start:.6g} to {stop:.6g} s holds no run of time steps")
    step = math.sqrt(np.sum(steps ** 3) / np.sum(steps))
    angle = math.pi * frequency * step
    if not 0 < angle < math.pi / 4:
        raise OscError(f"a step of {step * 1e12:.3g} ps is too coarse for {frequency / 1e9:.4g} GHz")
    return math.tan(angle) / (math.pi * step)


def side_drifts(tail, final):
    """Drift of the positive and of the negative peaks, each over its own final value."""
    return (env.drift(tail.upper, final.upper.mean()),
            env.drift(-tail.lower, -final.lower.mean()))


def measure(raw):
    """The osc figures of one run, and the drift that settled is judged on."""
    time, waves = env.read_raw(raw, VECTORS)
    end = time[-1]
    if end - time[0] < WINDOW:
        raise OscError(f"{raw}: the run spans {(end - time[0]) * 1e9:.4g} ns, "
                       f"shorter than the {WINDOW * 1e9:.0f} ns window")
    try:
        differential = waves["outp"] - waves["outn"]
        crossings = env.rising_crossings(time, differential)
        first, last, periods = env.whole_periods(crossings, end - WINDOW)
        env.whole_periods(crossings, end - AMPLITUDE_WINDOW)  # enough cycles for the amplitude too
        cycles = env.envelope(time, differential, crossings)
        tail = cycles.window(end - WINDOW)
        final = cycles.window(end - AMPLITUDE_WINDOW)

        # ngspice counts the current that a source delivers as negative
        icore = -env.average(time, waves["icc"], first, last)
        drift = max(side_drifts(tail, final))
    except env.WaveformError as error:
        raise OscError(f"{raw}: {error}") from None

    read = periods / (last - first)
    figures = {
        "freq_ghz": trapezoid_frequency(time, first, last, read) / 1e9,
        "freq_read_ghz": read / 1e9,
        "amp_mv": final.amplitude.mean() * 1e3,
        "icore_ma": icore * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise OscError(f"{raw}: {name} comes out as {value}")
    figures["settled"] = int(drift < DRIFT_LIMIT)
    return figures, drift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="the bench's raw file (default: $SIGNOFF_DIR/osc.raw)")
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").addHandler(logging.NullHandler())

    raw = runfolder.path(args.raw, "osc.raw")
    if raw is None:
        print("osc: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, drift = measure(raw)
    except (OscError, env.WaveformError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    if not figures["settled"]:
        print(f"osc: the amplitude drifts {drift * 100:.3g} % over the last {WINDOW * 1e9:.0f} ns, "
              f"the limit is {DRIFT_LIMIT * 100:.0f} %", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
