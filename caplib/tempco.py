"""Box-method temperature coefficient of the oscillator from the osc bench at five temperatures: python -m caplib.tempco."""

import argparse
import sys

from caplib import sweep

TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
REFERENCE = 27.0


def name(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


def box_tempco(frequencies, temperatures=TEMPERATURES, reference=REFERENCE):
    """(fmax - fmin) / f(reference) / (tmax - tmin), in ppm/C, from frequencies keyed by temperature."""
    if reference not in temperatures or len(temperatures) < 2:
        raise sweep.SweepError(f"the box needs two temperatures or more and {reference:g} C among them")
    values = [sweep.frequency(frequencies, temp) for temp in temperatures]
    span = max(temperatures) - min(temperatures)
    return (max(values) - min(values)) / sweep.frequency(frequencies, reference) / span * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=sweep.DECK, help="the osc deck (default: benches/colpitts/osc.sp)")
    args = parser.parse_args(argv)

    cases = [sweep.Case(f"temp_{name(temp)}", temp=temp) for temp in TEMPERATURES]
    try:
        results = sweep.run(sweep.bench(args.deck), cases)
        frequencies = {case.temp: results[case.name]["freq_ghz"] for case in cases}
        tempco = box_tempco(frequencies)
    except sweep.SweepError as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1

    for temp, value in frequencies.items():
        print(f"freq_{name(temp)}_ghz = {value:.9g}")
    print(f"tc_ppm_per_c = {tempco:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
