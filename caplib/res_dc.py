"""Error of a measured string resistance against the generator's own value: python -m caplib.res_dc PINS [LOG]."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from caplib import runfolder

FIGURE = re.compile(r"^r_ohm\s*=\s*(\S+)\s*$", re.M)


class ResDcError(ValueError):
    """An input that gives no figure."""


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ResDcError(f"{what} must be a positive finite number of Ohm, not {value!r}")
    return float(value)


def generator_value(pins):
    """resistance_ohm from a cell's pin list."""
    try:
        record = json.loads(Path(pins).read_text())
    except OSError as error:
        raise ResDcError(f"{pins}: cannot be read ({error.strerror or error})") from None
    except json.JSONDecodeError as error:
        raise ResDcError(f"{pins}: not valid JSON ({error})") from None
    params = record.get("params") if isinstance(record, dict) else None
    if not isinstance(params, dict) or "resistance_ohm" not in params:
        raise ResDcError(f"{pins}: no params.resistance_ohm, so it is no res_string pin list")
    return _positive(f"{pins}: resistance_ohm", params["resistance_ohm"])


def measured_value(log):
    """The one r_ohm the deck printed."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ResDcError(f"{log}: cannot be read ({error.strerror or error})") from None
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ResDcError(f"{log}: expected one 'r_ohm = VALUE' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ResDcError(f"{log}: r_ohm {found[0]!r} is not a number") from None
    return _positive(f"{log}: r_ohm", value)


def error_pct(measured, design):
    """Magnitude of the measured value's departure from the design value, in percent of the design value."""
    return abs(measured - design) / design * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pins", help="build/pins/CELL.json of the string")
    parser.add_argument("log", nargs="?", help="the deck's output; default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    log = runfolder.path(args.log, "run.log")
    if log is None:
        print("res_dc: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        design = generator_value(args.pins)
        measured = measured_value(log)
    except ResDcError as error:
        print(f"res_dc: {error}", file=sys.stderr)
        return 1
    print(f"error_pct = {error_pct(measured, design):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
