"""Start-up time of the oscillator's startup bench: python -m caplib.startup --on SECONDS [RAW]."""

import argparse
import logging
import math
import sys

from caplib import envelope as env
from caplib import runfolder

WINDOW = 200e-9  # final value and drift
BAND = 0.10

# The final value only means something if the envelope holds inside 1 % over the last window.
DRIFT_LIMIT = 0.01
# A relaxation slower than the run would look settled in its last window, so the run must go on
# well past en.
SPAN_AFTER_ON = 3.5e-6
NOT_SETTLED_US = 100.0  # above any start-up limit, so the row fails
VECTORS = {"outp": "v(outp)", "outn": "v(outn)"}


class StartupError(ValueError):
    """A startup run or argument that gives no figure."""


def turn_on_time(text):
    try:
        value = float(text)
    except ValueError:
        raise StartupError(f"--on {text!r} is not a number of seconds") from None
    if not math.isfinite(value):
        raise StartupError(f"--on {text!r} is not a finite number of seconds")
    return value


def measure(raw, on):
    """Seconds from on until the envelope stays in the band, or None and the reason it never does."""
    time, waves = env.read_raw(raw, VECTORS)
    end = time[-1]
    if end - time[0] < WINDOW:
        raise StartupError(f"{raw}: the run spans {(end - time[0]) * 1e9:.4g} ns, "
                           f"shorter than the {WINDOW * 1e9:.0f} ns window")
    if not time[0] <= on < end - WINDOW:
        raise StartupError(f"{raw}: --on {on:.6g} s is not inside the run before its last "
                           f"{WINDOW * 1e9:.0f} ns ({time[0]:.6g} s to {end:.6g} s)")
    if end - on < SPAN_AFTER_ON * (1 - 1e-9):
        raise StartupError(f"{raw}: the run ends {(end - on) * 1e6:.4g} us after --on, under the "
                           f"{SPAN_AFTER_ON * 1e6:g} us a slow relaxation needs to show")

    cycles = env.envelope(time, waves["outp"] - waves["outn"])
    tail = cycles.window(end - WINDOW)
    if len(tail) < env.MIN_PERIODS:
        return None, f"it does not oscillate, {len(tail)} whole periods in the last {WINDOW * 1e9:.0f} ns"

    # each side is judged on its own
    entered = []
    sides = [("positive", cycles.upper_time, cycles.upper, tail.upper),
             ("negative", cycles.lower_time, -cycles.lower, -tail.lower)]
    for side, times, peaks, tail_peaks in sides:
        final = tail_peaks.mean()
        if not final > 0:
            return None, f"the {side} peaks of the last {WINDOW * 1e9:.0f} ns average {final:.3g} V"
        drift = env.drift(tail_peaks, final)
        if drift >= DRIFT_LIMIT:
            return None, (f"the {side} peaks drift {drift * 100:.3g} % over the last {WINDOW * 1e9:.0f} ns, "
                          f"the limit is {DRIFT_LIMIT * 100:.0f} %")
        settled = env.settling_time(times, peaks, final, BAND)
        if settled is None:
            return None, f"the {side} peaks end outside {BAND * 100:.0f} % of their final value"
        entered.append(settled)

    if max(entered) < on:
        raise StartupError(f"{raw}: the envelope is within {BAND * 100:.0f} % of its final value from "
                           f"{max(entered):.6g} s, before --on {on:.6g} s")
    return max(entered) - on, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--on", required=True, metavar="SECONDS", help="time at which the tail current turns on")
    parser.add_argument("raw", nargs="?", help="the bench's raw file (default: $SIGNOFF_DIR/startup.raw)")
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").addHandler(logging.NullHandler())

    raw = runfolder.path(args.raw, "startup.raw")
    if raw is None:
        print("startup: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        seconds, reason = measure(raw, turn_on_time(args.on))
    except (StartupError, env.WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    if seconds is None:
        print(f"startup: not settled, {reason}", file=sys.stderr)
        print(f"startup_us = {NOT_SETTLED_US:.6g}")
    else:
        print(f"startup_us = {seconds * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
