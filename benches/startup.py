"""Post script of the bias_startup bench: time for I(IREF) to settle within 5 % of its value at the end of the window."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

BAND = 0.05
# a settled stretch shorter than this at the end of the window could still be moving
HOLD_S = 2e-6
# below this at the end of the window the bias has not started, and 5 % of almost nothing is no band
LEAST_A = 1e-6
RUNS = (("time_us", "startup_ramp.txt", "ramp"), ("zero_time_us", "startup_zero.txt", "zero"))


def read_waveform(path):
    """(times, currents) from a wrdata file with a header line and two columns, time rising."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchLogError(f"{path} holds {max(len(lines) - 1, 0)} samples, too few for a waveform")
    times, currents = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchLogError(f"line {number} of {path} is not a time and a current: {line.strip()!r}")
        if times and not values[0] > times[-1]:
            raise BenchLogError(f"time does not rise at line {number} of {path}")
        times.append(values[0])
        currents.append(values[1])
    return times, currents


def settling_time(times, currents, start):
    """Time after `start` from which the current stays within BAND of its last value; 0 if that was before `start`."""
    final = currents[-1]
    if not final >= LEAST_A:
        raise BenchLogError(f"I(IREF) is {final * 1e6:.4g} uA at the end of the window, so the bias has not started")
    band = BAND * final
    outside = [index for index, current in enumerate(currents) if abs(current - final) > band]
    if not outside:
        entered = times[0]
    else:
        last = outside[-1]
        edge = final + band if currents[last] > final else final - band
        before, after = currents[last], currents[last + 1]
        entered = times[last] + (times[last + 1] - times[last]) * (edge - before) / (after - before)
    if times[-1] - entered < HOLD_S:
        raise BenchLogError(
            f"I(IREF) stays within {100 * BAND:.0f} % of {final * 1e6:.4g} uA only for the last "
            f"{(times[-1] - entered) * 1e6:.3g} us of the window, less than {HOLD_S * 1e6:.3g} us, so it does not settle"
        )
    return max(entered - start, 0.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = benchlog.log_path(argv)
    figures = {}
    try:
        text = log.read_text()
        benchlog.operating_point(text)
        logged = benchlog.read_figures(text, ("bench_",))
        if "bench_ramp_us" not in logged:
            raise BenchLogError("the log has no bench_ramp_us")
        starts = {"ramp": logged["bench_ramp_us"] * 1e-6, "zero": 0.0}
        for name, file_name, run in RUNS:
            path = log.parent / file_name
            try:
                times, currents = read_waveform(path)
                figures[name] = settling_time(times, currents, starts[run])
            except BenchLogError as error:
                raise BenchLogError(f"{run} run: {error}") from None
    except (OSError, ValueError, BenchLogError) as error:
        return benchlog.fail("bias_startup", error)
    for name, seconds in figures.items():
        print(f"{name} = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
