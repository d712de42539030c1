"""Post script of the vtoi_startup bench: the V-to-I's settling after the bias, and its response to a full-scale input step."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

BAND = 0.05
STEP_BAND = 0.01
# a settled stretch shorter than this at the end of the window could still be moving
HOLD_S = 1e-6
# below this at the end of the window a current has not started, and a band around it is no band
LEAST_A = 1e-6
RAMP_FILE = "vtoi_ramp.txt"
STEP_FILE = "vtoi_step.txt"


def read_columns(path, count):
    """`count` columns, time first and rising, from a wrdata file with a header line."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchLogError(f"{path} holds {max(len(lines) - 1, 0)} samples, too few for a waveform")
    columns = [[] for _ in range(count)]
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BenchLogError(f"line {number} of {path} is not {count} numbers: {line.strip()!r}")
        if columns[0] and not values[0] > columns[0][-1]:
            raise BenchLogError(f"time does not rise at line {number} of {path}")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


def settled_from(times, values, band, name):
    """Time from which `values` stay within `band` of their last value, interpolated at the last exit."""
    final = values[-1]
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        entered = times[0]
    else:
        last = outside[-1]
        edge = final + band if values[last] > final else final - band
        before, after = values[last], values[last + 1]
        entered = times[last] + (times[last + 1] - times[last]) * (edge - before) / (after - before)
    if times[-1] - entered < HOLD_S:
        raise BenchLogError(
            f"{name} stays within {band * 1e6:.4g} uA of {final * 1e6:.4g} uA only for the last "
            f"{(times[-1] - entered) * 1e6:.3g} us of the window, less than {HOLD_S * 1e6:.3g} us, so it does not settle"
        )
    return entered


def ramp_times(times, reference, output):
    """(t_bias, t_vtoi): I(IREF) within BAND of its final value, and Id within BAND of full scale of its own."""
    if not reference[-1] >= LEAST_A:
        raise BenchLogError(f"I(IREF) is {reference[-1] * 1e6:.4g} uA at the end of the window, so the bias has not started")
    full_scale = abs(output[-1])
    if not full_scale >= LEAST_A:
        raise BenchLogError(f"Id is {output[-1] * 1e6:.4g} uA at the end of the window, so the V-to-I gives no full-scale output")
    bias = settled_from(times, reference, BAND * reference[-1], "I(IREF)")
    vtoi = settled_from(times, output, BAND * full_scale, "Id")
    return bias, vtoi


def step_response(times, difference, output):
    """(overshoot in % of the step, settling time within STEP_BAND of the step) after the input's step."""
    first, last = difference[0], difference[-1]
    if not abs(last - first) > 1e-3:
        raise BenchLogError(f"the input goes from {first:.4g} V to {last:.4g} V, so it does not step")
    middle = (first + last) / 2
    crossing = next(index for index, value in enumerate(difference) if (value - middle) * (last - first) >= 0)
    if crossing == 0:
        raise BenchLogError("the input steps before the first sample")
    start = crossing - 1
    step_time = times[start] + (times[crossing] - times[start]) * (middle - difference[start]) / (difference[crossing] - difference[start])
    still = [index for index, value in enumerate(difference) if abs(value - first) <= 1e-3 * abs(last - first)]
    before, final = output[still[-1]], output[-1]
    step = final - before
    if not abs(step) >= LEAST_A:
        raise BenchLogError(f"Id moves by {step * 1e6:.4g} uA after the input step, which is no step")
    if (step > 0) != (last > first):
        raise BenchLogError(f"Id moves by {step * 1e6:.4g} uA against an input step of {(last - first) * 1e3:.4g} mV")
    direction = 1 if step > 0 else -1
    beyond = max((direction * (value - final) for time, value in zip(times, output) if time >= step_time), default=0.0)
    overshoot = 100 * max(beyond, 0.0) / abs(step)
    settled = settled_from(times, output, STEP_BAND * abs(step), "Id after the step")
    return overshoot, max(settled - step_time, 0.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = benchlog.log_path(argv)
    folder = log.parent
    try:
        benchlog.operating_point(log.read_text())
        try:
            times, reference, output = read_columns(folder / RAMP_FILE, 3)
            bias, vtoi = ramp_times(times, reference, output)
        except BenchLogError as error:
            raise BenchLogError(f"ramp run: {error}") from None
        try:
            overshoot, settle = step_response(*read_columns(folder / STEP_FILE, 3))
        except BenchLogError as error:
            raise BenchLogError(f"step run: {error}") from None
    except (OSError, ValueError, BenchLogError) as error:
        return benchlog.fail("vtoi_startup", error)
    print(f"bias_settled_us = {bias * 1e6:.4f}")
    print(f"vtoi_settled_us = {vtoi * 1e6:.4f}")
    # the V-to-I can settle before the bias, and then adds no time
    print(f"after_bias_us = {max(vtoi - bias, 0.0) * 1e6:.4f}")
    print(f"overshoot_pct = {overshoot:.4f}")
    print(f"step_settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
