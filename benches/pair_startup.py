"""Post script of the startup bench: time from the start of the supply ramp until both outputs run at their settled period."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

WAVE_FILE = "startup_outputs.txt"
COLUMNS = ("time", "v(outr)", "v(outs)")
OUTPUTS = (("outr", "OUTR"), ("outs", "OUTS"))
BAND = 0.05
RUN = 3
# the last periods of the window set the settled period, and must agree this well among themselves
TAIL = 3
TAIL_SPREAD = 0.01


def read_outputs(path):
    """{column: list} from a wrdata file with vector names on its first line, time rising."""
    rows = benchlog.read_waveform_rows(path, COLUMNS)
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def rises(times, values, level):
    """Times at which values cross level upwards, interpolated between samples."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if before < level <= after:
            found.append(times[index] + (times[index + 1] - times[index]) * (level - before) / (after - before))
    return found


def settled_time(edges, name):
    """End of the first RUN periods that lie, with every later one, within BAND of the settled period."""
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < RUN + TAIL:
        raise BenchLogError(f"{name} gives {len(periods)} periods in the window, too few to settle")
    tail = sorted(periods[-TAIL:])
    settled = tail[len(tail) // 2]
    if (tail[-1] - tail[0]) > TAIL_SPREAD * settled:
        raise BenchLogError(f"{name} has not settled by the end of the window: its last periods run "
                            f"{tail[0] * 1e9:.2f} to {tail[-1] * 1e9:.2f} ns")
    inside = [abs(period - settled) <= BAND * settled for period in periods]
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if len(inside) - first < RUN:
        raise BenchLogError(f"{name} has fewer than {RUN} periods within {100 * BAND:.0f} % of its settled period")
    return edges[first + RUN], settled


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = benchlog.log_path(argv)
    found = {}
    try:
        vdd = benchlog.supply()
        benchlog.operating_point(log.read_text())
        table = read_outputs(log.parent / WAVE_FILE)
        for column, name in OUTPUTS:
            found[column] = settled_time(rises(table["time"], table[f"v({column})"], vdd / 2), name)
    except (OSError, ValueError, BenchLogError) as error:
        return benchlog.fail("startup", error)
    for column, (time, period) in found.items():
        print(f"{column}_us = {time * 1e6:.4f}")
        print(f"{column}_period_ns = {period * 1e9:.3f}")
    print(f"time_us = {max(time for time, _ in found.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
