"""Supply pushing of the oscillator from the osc bench at the ends of the supply range: python -m caplib.pushing."""

import argparse
import sys

from caplib import sweep

LOW = 1.14
HIGH = 1.26


def name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def pushing(frequencies, low=LOW, high=HIGH):
    """|f(high) - f(low)| / their mean / (high - low), in ppm/V, from frequencies keyed by supply."""
    if not high > low:
        raise sweep.SweepError(f"the supplies {low:g} and {high:g} V give no span")
    f_low = sweep.frequency(frequencies, low)
    f_high = sweep.frequency(frequencies, high)
    return abs(f_high - f_low) / ((f_high + f_low) / 2) / (high - low) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=sweep.DECK, help="the osc deck (default: benches/colpitts/osc.sp)")
    args = parser.parse_args(argv)

    cases = [sweep.Case(f"vdd_{name(vdd)}", vdd=vdd) for vdd in (LOW, HIGH)]
    try:
        results = sweep.run(sweep.bench(args.deck), cases)
        frequencies = {case.vdd: results[case.name]["freq_ghz"] for case in cases}
        push = pushing(frequencies)
    except sweep.SweepError as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1

    for vdd, value in frequencies.items():
        print(f"freq_{name(vdd)}_ghz = {value:.9g}")
    print(f"push_ppm_per_v = {push:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
