"""Post script of the vtoi bench: gain against 2 / R_V, linearity, reach, offset and supply at each common mode."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

SWEEP_FILE = "vtoi_sweep.txt"
COLUMNS = ("input", "current", "iref", "resistance", "supply", "common")
FULL_SCALE_V = 0.25
LEAST_POINTS = 21
# the deck sweeps the common mode in these steps about VDD/2
COMMON_SHIFTS_V = (-0.125, 0.0, 0.125)
SHIFT_TOLERANCE_V = 1e-3


def read_sweep(path):
    """One dict of columns for each sweep of the input, from a wrdata file with a header line.

    The input rises within a sweep, and a fall starts the next one.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    sweeps = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise BenchLogError(f"line {number} of {path} does not hold {len(COLUMNS)} numbers: {line.strip()!r}")
        if not sweeps or not values[0] > sweeps[-1]["input"][-1]:
            sweeps.append({name: [] for name in COLUMNS})
        for name, value in zip(COLUMNS, values):
            sweeps[-1][name].append(value)
    if not sweeps:
        raise BenchLogError(f"{path} holds no points")
    margin = 1e-6 * FULL_SCALE_V
    for sweep in sweeps:
        inputs = sweep["input"]
        if len(inputs) < LEAST_POINTS:
            raise BenchLogError(f"a sweep in {path} holds {len(inputs)} points, fewer than {LEAST_POINTS}")
        if not (inputs[0] <= -FULL_SCALE_V + margin and inputs[-1] >= FULL_SCALE_V - margin):
            raise BenchLogError(f"a sweep runs from {inputs[0]:.4g} to {inputs[-1]:.4g} V, short of -{FULL_SCALE_V} to {FULL_SCALE_V} V")
        if not any(abs(value) < margin for value in inputs):
            raise BenchLogError("a sweep has no point at 0 V")
        if not all(value > 0 for value in sweep["iref"] + sweep["resistance"]):
            raise BenchLogError("I_ref and R_V must be positive at every point")
        if max(sweep["common"]) - min(sweep["common"]) > SHIFT_TOLERANCE_V:
            raise BenchLogError("the common mode moves within a sweep")
    return sweeps


def check_common_modes(sweeps, vdd):
    shifts = [sweep["common"][0] - vdd / 2 for sweep in sweeps]
    if len(shifts) != len(COMMON_SHIFTS_V) or any(abs(shift - want) > SHIFT_TOLERANCE_V for shift, want in zip(shifts, COMMON_SHIFTS_V)):
        found = ", ".join(f"{shift:+.4f}" for shift in shifts)
        raise BenchLogError(f"the sweeps sit at {found} V about VDD/2, not at {COMMON_SHIFTS_V}")


def line_fit(inputs, currents):
    """(slope, offset) of the least-squares line."""
    count = len(inputs)
    mean_input = sum(inputs) / count
    mean_current = sum(currents) / count
    spread = sum((value - mean_input) ** 2 for value in inputs)
    slope = sum((value - mean_input) * (current - mean_current) for value, current in zip(inputs, currents)) / spread
    return slope, mean_current - slope * mean_input


def figures(inputs, currents, iref, resistance):
    slope, offset = line_fit(inputs, currents)
    span = max(currents) - min(currents)
    if not span > 0:
        raise BenchLogError("Id does not move over the sweep")
    if not (iref > 0 and resistance > 0):
        raise BenchLogError(f"I_ref {iref:g} A and R_V {resistance:g} Ohm must both be positive")
    residual = max(abs(current - offset - slope * value) for value, current in zip(inputs, currents))
    return {
        "slope_ua_per_v": slope * 1e6,
        "gain_error_pct": 100 * abs(slope * resistance / 2 - 1),
        "linearity_pct_span": 100 * residual / span,
        "reach": min(abs(currents[0]), abs(currents[-1])) / iref,
    }


def sweep_figures(sweep):
    zero = min(range(len(sweep["input"])), key=lambda index: abs(sweep["input"][index]))
    iref, resistance = sweep["iref"][zero], sweep["resistance"][zero]
    found = {
        "iref_ua": iref * 1e6,
        "rv_kohm": resistance / 1e3,
        "offset_na": abs(sweep["current"][zero]) * 1e9,
        "supply_ua": max(sweep["supply"]) * 1e6,
    }
    found.update(figures(sweep["input"], sweep["current"], iref, resistance))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = benchlog.log_path(argv)
    try:
        vdd = benchlog.supply()
        benchlog.operating_point(log.read_text())
        sweeps = read_sweep(log.parent / SWEEP_FILE)
        check_common_modes(sweeps, vdd)
        found = [sweep_figures(sweep) for sweep in sweeps]
    except (OSError, ValueError, BenchLogError) as error:
        return benchlog.fail("vtoi", error)
    for sweep, each in zip(sweeps, found):
        print(f"common mode {sweep['common'][0]:.4f} V")
        for name, value in each.items():
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
