"""Output buffer bench: swing, duty cycle, supply current and input charge of the extracted buffer.

python3 benches/outbuf.py [DIR] works in DIR, by default $SIGNOFF_DIR, at the corner of $SIGNOFF_HEADER. The
corner's reference current comes from the operating point of the bias bench on the bias's schematic netlist.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

BENCH = ROOT / "build" / "benches" / "outbuf.spice"
BIAS_BENCH = ROOT / "build" / "benches" / "bias.spice"
PORTS = "VDD VSS IN VBP VBN OUT"
COLUMNS = ("time", "v(in)", "v(out)", "i(vddbuf)", "i(vin)")
RUNS = ("outbuf_fast.txt", "outbuf_slow.txt")
# the buffer and its bias lines start from the operating point, so three input periods settle it
SETTLE_PERIODS = 3
LEAST_PERIODS = 4
# an output period this far from the input's is a missing or an extra edge
PERIOD_TOLERANCE = 0.01


def read_waveform(path):
    """{column: array} from a wrdata file with vector names on its first line, time rising."""
    rows = benchlog.read_waveform_rows(path, COLUMNS)
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def crossings(times, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated between samples."""
    above = values >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[found], values[found + 1]
    return times[found] + (level - start) * (times[found + 1] - times[found]) / (end - start)


def mean_over(times, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule with both ends interpolated."""
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def periods(times, values, level, period, start):
    """(rise, fall, next rise) of every whole period that rises after start, each with one fall and the input's period."""
    rises = crossings(times, values, level, True)
    falls = crossings(times, values, level, False)
    rises = rises[rises >= start]
    found = []
    for rise, after in zip(rises, rises[1:]):
        inside = falls[(falls > rise) & (falls < after)]
        if len(inside) != 1 or abs(after - rise - period) > PERIOD_TOLERANCE * period:
            raise BenchLogError(f"the output period from {rise * 1e9:.2f} ns is {(after - rise) * 1e9:.3f} ns with "
                                f"{len(inside)} falling edges, against the input's {period * 1e9:.3f} ns")
        found.append((rise, inside[0], after))
    if len(found) < LEAST_PERIODS:
        raise BenchLogError(f"the output has {len(found)} whole periods after settling, fewer than {LEAST_PERIODS}")
    return found


def middle(times, values, start, stop):
    """The samples in the middle half of start to stop."""
    quarter = (stop - start) / 4
    chosen = values[(times >= start + quarter) & (times <= stop - quarter)]
    if not len(chosen):
        raise BenchLogError(f"no sample between {(start + quarter) * 1e9:.2f} and {(stop - quarter) * 1e9:.2f} ns")
    return chosen


def edge_time(times, values, vdd, at, rising):
    """10 to 90 % time of the output edge that crosses VDD/2 at `at`."""
    low, high = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    before = crossings(times, values, low, rising)
    after = crossings(times, values, high, rising)
    before, after = before[before <= at], after[after >= at]
    if not len(before) or not len(after):
        raise BenchLogError(f"the output edge at {at * 1e9:.2f} ns does not run from 10 to 90 % of VDD")
    return after[0] - before[-1]


def measure(wave, vdd):
    """Figures of one run over the output's whole periods after settling."""
    times, source, output = wave["time"], wave["v(in)"], wave["v(out)"]
    half = vdd / 2
    input_rises = crossings(times, source, half, True)
    if len(input_rises) < 2:
        raise BenchLogError("the input has fewer than two rising edges")
    period = (input_rises[-1] - input_rises[0]) / (len(input_rises) - 1)
    counted = periods(times, output, half, period, times[0] + SETTLE_PERIODS * period)
    first, last = counted[0][0], counted[-1][2]

    high_time = sum(fall - rise for rise, fall, _ in counted)
    highs = [np.min(middle(times, output, rise, fall)) for rise, fall, _ in counted]
    lows = [np.max(middle(times, output, fall, after)) for _, fall, after in counted]
    supply = mean_over(times, wave["i(vddbuf)"], first, last)
    if not supply > 0:
        raise BenchLogError(f"the buffer's mean supply current is {supply * 1e6:.4g} uA, not drawn from the supply")

    # the input source's charge over each rising edge, from the middle of the low phase to the middle of the high phase
    input_falls = crossings(times, source, half, False)
    charges = []
    for rise in input_rises[(input_rises >= first) & (input_rises < last)]:
        before, after = input_falls[input_falls < rise], input_falls[input_falls > rise]
        if len(before) and len(after):
            start, stop = (before[-1] + rise) / 2, (rise + after[0]) / 2
            charges.append(-mean_over(times, wave["i(vin)"], start, stop) * (stop - start))
    if not charges:
        raise BenchLogError("no whole rising edge of the input among the counted periods")
    return {
        "periods": len(counted),
        "duty_pct": 100 * high_time / (last - first),
        "low_frac": max(lows) / vdd,
        "high_frac": min(highs) / vdd,
        "supply_ua": supply * 1e6,
        "input_ff": float(np.mean(charges)) / vdd * 1e15,
        "rise_ns": max(edge_time(times, output, vdd, rise, True) for rise, _, _ in counted) * 1e9,
        "fall_ns": max(edge_time(times, output, vdd, fall, False) for _, fall, _ in counted) * 1e9,
    }


def reach(figures):
    """The nearer the output comes to the farther rail: the lesser of the high level and 1 less the low level."""
    return min(figures["high_frac"], 1 - figures["low_frac"])


def report(fast, slow):
    """Printed figures: the 15 MHz run's own, and the supply current at the slowest ring edge."""
    lines = [f"periods = {fast['periods']}"]
    for name in ("duty_pct", "low_frac", "high_frac"):
        lines.append(f"{name} = {fast[name]:.4f}")
    lines.append(f"reach_frac = {reach(fast):.4f}")
    lines.append(f"supply_15mhz_ua = {fast['supply_ua']:.4f}")
    lines.append(f"input_ff = {fast['input_ff']:.3f}")
    lines.append(f"rise_ns = {fast['rise_ns']:.3f}")
    lines.append(f"fall_ns = {fast['fall_ns']:.3f}")
    lines.append(f"supply_ua = {slow['supply_ua']:.4f}")
    lines.append(f"slow_duty_pct = {slow['duty_pct']:.4f}")
    return "\n".join(lines)


def reference_current(folder, header):
    """I_ref in A from the bias bench's operating point."""
    bench = BIAS_BENCH.read_text().replace("$ROOT", str(ROOT))
    figures = benchlog.read_figures(benchlog.run_deck(folder, "outbuf_bias", header + benchlog.without_vdd(bench)), ("iref_",))
    if "iref_ua" not in figures:
        raise BenchLogError("the bias bench printed no iref_ua")
    if not figures["iref_ua"] > 0:
        raise BenchLogError(f"iref_ua = {figures['iref_ua']} is not a current")
    return figures["iref_ua"] * 1e-6


def buffer_deck(header, cells, bench, iref):
    """The outbuf bench with the extracted cells in place of its own outbuf, at the reference current given."""
    if not re.search(rf"(?mi)^\.subckt outbuf {PORTS}\s*$", cells):
        raise BenchLogError(f"the extracted netlist holds no .subckt outbuf {PORTS}")
    own = re.compile(r"(?mis)^\.subckt outbuf\b.*?^\.ends\b[^\n]*\n?")
    if len(own.findall(bench)) != 1:
        raise BenchLogError(f"{BENCH} holds no .subckt outbuf of its own to replace")
    text, count = re.subn(r"(?mi)^(\.param\b.*\biref=)\S+", rf"\g<1>{iref:.6g}", benchlog.without_vdd(own.sub("", bench)))
    if count != 1:
        raise BenchLogError(f"{BENCH} sets iref on {count} .param lines, not one")
    return header + cells + text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = benchlog.supply()
        header, cells = benchlog.header_and_cells()
        folder.mkdir(parents=True, exist_ok=True)
        iref = reference_current(folder, header)
        benchlog.run_deck(folder, "outbuf_run", buffer_deck(header, cells, BENCH.read_text(), iref))
        fast, slow = (measure(read_waveform(folder / name), vdd) for name in RUNS)
    except (OSError, ValueError, BenchLogError, subprocess.TimeoutExpired) as error:
        return benchlog.fail("outbuf", error)
    print(f"bench_iref_ua = {iref * 1e6:.4f}")
    print(report(fast, slow))
    return 0


if __name__ == "__main__":
    sys.exit(main())
