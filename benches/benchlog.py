"""Figures that a bench printed in its run.log, for the post scripts."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# a line of ngspice's output that voids a run
FAILED = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|aborted|no such vector|unable to open")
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


def without_vdd(text):
    """Deck text without its own value of vdd, which the corner's header sets; other parameters on the line stay."""
    def drop(match):
        rest = re.sub(r"(?i)(^|\s)vdd\s*=\s*\S+", "", match.group(1)).strip()
        return f".param {rest}\n" if rest else ""
    return re.sub(r"(?mi)^\.param\b(.*)$\n?", drop, text)


def run_deck(folder, name, text, timeout=900):
    """Write text as folder/name.sp, run ngspice on it there, keep its output in name.log and return stdout."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise BenchLogError(f"ngspice failed on {path.name} (exit {done.returncode}); see {log}")
    operating_point(done.stdout + done.stderr)
    return done.stdout


def read_waveform_rows(path, columns):
    """Rows of numbers from a wrdata file whose first line names the columns, the first column (time) rising."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise BenchLogError(f"{path} does not start with the columns {' '.join(columns)}")
    if len(lines) < 3:
        raise BenchLogError(f"{path} holds {len(lines) - 1} samples, too few for a waveform")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise BenchLogError(f"line {number} of {path} is not {len(columns)} numbers: {line.strip()!r}")
        if rows and not values[0] > rows[-1][0]:
            raise BenchLogError(f"time does not rise at line {number} of {path}")
        rows.append(values)
    return rows


def header_and_cells():
    """The text of the corner's header and of the cells, which signoff hands a command bench."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchLogError(f"{name} is not set")
    return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()
