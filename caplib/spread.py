"""The detector sizing's amplitude sigma against signoff's mismatch samples: python -m caplib.spread VALUES REPORT."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW = "amplitude_mismatch"
FACTOR = 1.5
SIGMA = re.compile(r"with the error amplifier's \S+ mV, (\S+) mV \(budget")


class SpreadError(ValueError):
    """Inputs that give no comparison, or a sigma the samples do not bear out."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"{path}: cannot be read ({error.strerror or error})") from None


def samples(values):
    """The amplitude_mismatch values of signoff's values.csv, in mV."""
    rows = list(csv.DictReader(_read(values).splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SpreadError(f"{values}: no row, where and value columns")
    found = []
    for row in rows:
        if row["row"] != ROW:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SpreadError(f"{values}: {ROW} at {row['where']} is {row['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{values}: {ROW} at {row['where']} is {value}")
        found.append(value)
    if len(found) < 2:
        raise SpreadError(f"{values}: {len(found)} {ROW} samples, at least 2 needed for a spread")
    return found


def predicted(report):
    """The sizing's amplitude sigma in mV, error amplifier included."""
    found = SIGMA.findall(_read(report))
    if len(found) != 1:
        raise SpreadError(f"{report}: expected one mismatch line with the amplitude's sigma, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{report}: the amplitude's sigma {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SpreadError(f"{report}: the amplitude's sigma is {value}")
    return value


def compare(sigma, values):
    """The samples' standard deviation and its ratio to sigma, which must lie within FACTOR either way."""
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    ratio = spread / sigma
    if not 1 / FACTOR <= ratio <= FACTOR:
        raise SpreadError(f"the {len(values)} samples spread {spread:.3g} mV against the sizing's {sigma:.3g} mV, "
                          f"{ratio:.2f} times, outside 1/{FACTOR:g} to {FACTOR:g}")
    return spread, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="signoff's spec/values.csv of the oscillator")
    parser.add_argument("report", help="the detector sizing's report")
    args = parser.parse_args(argv)
    try:
        sigma = predicted(args.report)
        values = samples(args.values)
        spread, ratio = compare(sigma, values)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"amplitude sigma: sizing {sigma:.3g} mV, {len(values)} samples {spread:.3g} mV ({ratio:.2f} times)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
