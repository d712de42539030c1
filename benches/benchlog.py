"""Figures that a bench printed in its run.log, for the post scripts."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class BenchLogError(RuntimeError):
    pass


def read_figures(text, prefixes):
    """Every `name = number` line; a line that starts with one of `prefixes` but does not parse is an error."""
    start = re.compile(r"^\s*(?:" + "|".join(re.escape(prefix) for prefix in prefixes) + r")\w*\s*=")
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif start.match(line):
            raise BenchLogError(f"line {number} of the log is not 'name = number': {line.strip()!r}")
    return figures


# when gmin and source stepping both fail, ngspice finds the operating point from a transient of its own and goes on,
# with no error, from a state that need not be a DC solution
FALLBACK = "Transient op started"


def operating_point(text):
    """Refuse a log whose operating point came from ngspice's transient fallback."""
    if FALLBACK in text:
        raise BenchLogError("an operating point came from ngspice's transient fallback, which need not be a DC solution")


def log_path(argv):
    return Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"


def supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchLogError("SIGNOFF_VDD is not set")
    text = os.environ["SIGNOFF_VDD"]
    try:
        vdd = float(text)
    except ValueError:
        vdd = None
    if not (vdd is not None and 0 < vdd < 100):
        raise BenchLogError(f"SIGNOFF_VDD={text!r} is not a supply voltage")
    return vdd


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    return 1
