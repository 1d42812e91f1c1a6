"""Largest capacitance difference between cap_array groups of equal unit count: python -m caplib.cap_symmetry PINS [LOG]."""

import argparse
import json
import math
import re
import sys
from itertools import combinations
from pathlib import Path

from caplib import runfolder

FIGURE = re.compile(r"^\s*c_(\w+)_ff\s*=\s*(\S+)\s*$")


class SymmetryError(ValueError):
    pass


def read_groups(pins):
    """Unit count of each group, from the pin record that the build wrote."""
    try:
        record = json.loads(Path(pins).read_text())
        groups = {entry["name"]: entry["units"] for entry in record["params"]["groups"]}
    except OSError as error:
        raise SymmetryError(f"{pins}: cannot be read ({error.strerror or error})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise SymmetryError(f"{pins}: no cap_array groups in it ({error})") from error
    if not groups:
        raise SymmetryError(f"{pins}: no cap_array groups in it")
    return groups


def read_capacitances(text, groups):
    """Each group's capacitance in fF as the bench printed it; every group must appear once, finite and positive."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        group, value = match.groups()
        if group not in groups:
            continue
        if group in found:
            raise SymmetryError(f"c_{group}_ff is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SymmetryError(f"c_{group}_ff = {value!r} is no number") from None
        if not math.isfinite(number) or number <= 0:
            raise SymmetryError(f"c_{group}_ff = {value} is no capacitance")
        found[group] = number
    missing = sorted(set(groups) - set(found))
    if missing:
        raise SymmetryError(f"the run printed no capacitance for {', '.join(missing)}")
    return found


def asymmetry(capacitances, groups):
    """Largest relative difference in percent, over pairs of groups of equal unit count, and that pair."""
    worst = None
    for first, second in combinations(sorted(capacitances), 2):
        if groups[first] != groups[second]:
            continue
        low, high = sorted((capacitances[first], capacitances[second]))
        difference = (high - low) / low * 100
        if worst is None or difference > worst[0]:
            worst = (difference, first, second)
    if worst is None:
        raise SymmetryError("no two groups have equal unit count, so there is nothing to compare")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pins")
    parser.add_argument("log", nargs="?", help="the run's output (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = runfolder.path(args.log, "run.log")
    if log is None:
        print("cap_symmetry: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        groups = read_groups(args.pins)
        text = Path(log).read_text()
        capacitances = read_capacitances(text, groups)
        difference, first, second = asymmetry(capacitances, groups)
    except OSError as error:
        print(f"cap_symmetry: {log}: cannot be read ({error.strerror or error})", file=sys.stderr)
        return 1
    except SymmetryError as error:
        print(f"cap_symmetry: {error}", file=sys.stderr)
        return 1

    print(f"worst pair: {first} and {second}")
    print(f"asymmetry_pct = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
