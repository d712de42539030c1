"""Linearity bench: the ratio of the pair against the input, from 0.5 to 1.5 I_ref, and whether the input reached the ends.

python3 benches/linearity.py [DIR] works in DIR, by default $SIGNOFF_DIR, at the corner of $SIGNOFF_HEADER. A map deck
gives Id against the input on the bias and V-to-I at this corner, which sets the input of each point; the pair deck
measures the ratio at those inputs, and a lone ring with its buffer runs at 0.5, 1 and 1.5 times I_ref, so that the
ends of the pair's sweep can be held against it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402
from sizing import POINTS, label, linearity  # noqa: E402

BENCHES = ROOT / "build" / "benches"
FULL_SCALE_V = 0.25
LOW, HIGH, MIDDLE = 0.5, 1.5, 1.0
# the sense ring at an end may lie this far inside the lone ring's ratio before the sweep counts as short
END_TOLERANCE = 0.01
OWN_CELLS = re.compile(r"(?mis)^\.subckt\b.*?^\.ends\b[^\n]*\n?")


def inputs_for(iref, gain, offset):
    """{point: input V} that puts Id at (point - 1) I_ref on the map's straight line; a point past full scale fails."""
    if not (iref > 0 and gain > 0):
        raise BenchLogError(f"the map gives I_ref {iref:g} and a gain of {gain:g}, which must both be positive")
    found = {}
    for point in POINTS:
        value = ((point - 1) * iref - offset) / gain
        if abs(value) > FULL_SCALE_V:
            raise BenchLogError(f"{point} I_ref needs an input of {value:+.4f} V, beyond full scale, so the sweep falls short")
        found[point] = value
    return found


def with_list(text, name, values):
    """Deck text with its line 'set NAME = ( ... )' holding values instead."""
    text, count = re.subn(rf"(?m)^set {name} = \(.*\)$", f"set {name} = ( {' '.join(values)} )", text)
    if count != 1:
        raise BenchLogError(f"the deck sets {name} on {count} lines, not one")
    return text


def with_names(text, names):
    """Deck text whose one loop runs over names; ngspice reads a list held in a variable as numbers, so 1p5 would
    become 1e-12."""
    text, count = re.subn(r"(?m)^foreach name .*$", f"foreach name {' '.join(names)}", text)
    if count != 1:
        raise BenchLogError(f"the deck has {count} loops over name, not one")
    return text


def deck(header, cells, bench):
    """A bench of build/benches with the corner's header and the cells given in place of its own cells."""
    return header + cells + benchlog.without_vdd(OWN_CELLS.sub("", bench))


def figure(figures, name):
    if name not in figures:
        raise BenchLogError(f"the run printed no {name}")
    return figures[name]


def reach(ratios, lone):
    """(low, high): each end's ratio against the lone ring's at the same share of I_ref, both near 1 when reached."""
    low = ratios[LOW] / (lone[LOW] / lone[MIDDLE])
    high = ratios[HIGH] / (lone[HIGH] / lone[MIDDLE])
    return low, high


def check_reach(low, high):
    if low > 1 + END_TOLERANCE:
        raise BenchLogError(f"the ratio at {LOW} I_ref is {low:.4f} of the lone ring's, so the input did not reach {LOW} I_ref")
    if high < 1 - END_TOLERANCE:
        raise BenchLogError(f"the ratio at {HIGH} I_ref is {high:.4f} of the lone ring's, so the input did not reach {HIGH} I_ref")


def measure(folder, header, cells):
    figures = benchlog.read_figures(benchlog.run_deck(folder, "map", deck(header, cells, (BENCHES / "linearity_map.spice").read_text())), ("map_",))
    iref = figure(figures, "map_iref_ua") * 1e-6
    inputs = inputs_for(iref, figure(figures, "map_gain_ua_per_v") * 1e-6, figure(figures, "map_offset_ua") * 1e-6)

    ordered = sorted(POINTS, reverse=True)
    pair = (BENCHES / "linearity.spice").read_text()
    for name, values in (("inputs", [f"{inputs[point]:.6g}" for point in ordered]), ("shares", [f"{point:g}" for point in ordered])):
        pair = with_list(pair, name, values)
    pair = with_names(pair, [label(point) for point in ordered])
    figures = benchlog.read_figures(benchlog.run_deck(folder, "pair", deck(header, cells, pair)), ("pair_",))
    ratios = {point: figure(figures, f"pair_{label(point)}_ratio") for point in POINTS}

    ends = (LOW, MIDDLE, HIGH)
    lone_text = with_list((BENCHES / "linearity_lone.spice").read_text(), "currents", [f"{point * iref:.6g}" for point in ends])
    lone_text = with_names(lone_text, [label(point) for point in ends])
    figures = benchlog.read_figures(benchlog.run_deck(folder, "lone", deck(header, cells, lone_text)), ("lone_",))
    lone = {point: figure(figures, f"lone_{label(point)}_mhz") for point in ends}
    if not all(value > 0 for value in list(ratios.values()) + list(lone.values())):
        raise BenchLogError("every ratio and lone frequency must be positive")
    return inputs, ratios, lone


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, cells = benchlog.header_and_cells()
        folder.mkdir(parents=True, exist_ok=True)
        inputs, ratios, lone = measure(folder, header, cells)
        low, high = reach(ratios, lone)
        check_reach(low, high)
        residuals = linearity([inputs[point] for point in POINTS], [ratios[point] for point in POINTS])
    except (OSError, ValueError, BenchLogError, subprocess.TimeoutExpired) as error:
        return benchlog.fail("linearity", error)
    for point in POINTS:
        print(f"input_{label(point)}_v = {inputs[point]:.6f}")
        print(f"ratio_{label(point)} = {ratios[point]:.6f}")
    print(f"reach_low = {low:.5f}")
    print(f"reach_high = {high:.5f}")
    for point, residual in zip(POINTS, residuals):
        print(f"residual_{label(point)}_pct_span = {residual:.4f}")
    print(f"deviation_pct_span = {max(abs(residual) for residual in residuals):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
