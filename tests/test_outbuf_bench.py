import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, needs

sys.path.insert(0, str(ROOT / "benches"))
import node_charge  # noqa: E402
import outbuf  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

VDD = 3.3
PERIOD = 100e-9
INPUT_FF = 10.0


def trapezoid(times, period, duty, edge, low, high, delay, shift=0.0):
    """A periodic trapezoid from low to high whose mid-level crossings are duty % of a period apart."""
    phase = np.mod(times - delay - shift, period)
    width = duty / 100 * period
    corners = [0, edge / 2, width - edge / 2, width + edge / 2, period - edge / 2, period]
    levels = [(low + high) / 2, high, high, low, low, (low + high) / 2]
    return np.interp(phase, corners, levels)


def waveform(duty=50.0, cycles=11, period=PERIOD, supply=lambda t: 5e-6 + 0 * t, highs=None, lows=None, edges=None):
    """Columns of a run: the input at 50 % duty, the output a trapezoid with the given duty, per-period levels and edges."""
    times = np.arange(0, cycles * period, period / 2000)
    delay = period / 4
    source = trapezoid(times, period, 50, 0.3 * period, 0, VDD, delay)
    output = np.empty_like(times)
    for index in range(cycles + 1):
        chosen = (times >= delay + (index - 0.5) * period) & (times < delay + (index + 0.5) * period)
        high = highs[index] if highs and index < len(highs) else VDD
        low = lows[index] if lows and index < len(lows) else 0.0
        edge = edges[index] if edges and index < len(edges) else 2e-9
        output[chosen] = trapezoid(times[chosen], period, duty, edge, low, high, delay, 3e-9)
    slope = np.gradient(source, times)
    return {"time": times, "v(in)": source, "v(out)": output, "i(vddbuf)": supply(times),
            "i(vin)": -INPUT_FF * 1e-15 * slope}


def write_wave(path, wave):
    rows = np.column_stack([wave[name] for name in outbuf.COLUMNS])
    lines = [" ".join(outbuf.COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# figures of a waveform

def test_clean_output():
    figures = outbuf.measure(waveform(), VDD)
    assert figures["periods"] == 7
    assert figures["duty_pct"] == pytest.approx(50, abs=0.01)
    assert (figures["low_frac"], figures["high_frac"]) == (0, 1)
    assert outbuf.reach(figures) == 1
    assert figures["supply_ua"] == pytest.approx(5, rel=1e-6)
    assert figures["input_ff"] == pytest.approx(INPUT_FF, rel=1e-3)
    # 2 ns from 0 to 100 % is 1.6 ns from 10 to 90 %
    assert figures["rise_ns"] == pytest.approx(1.6, rel=1e-3) and figures["fall_ns"] == pytest.approx(1.6, rel=1e-3)


@pytest.mark.parametrize("duty", [44.99, 45.01, 54.99, 55.01])
def test_duty_either_side_of_the_row(duty):
    assert outbuf.measure(waveform(duty=duty), VDD)["duty_pct"] == pytest.approx(duty, abs=1e-3)


def test_supply_averaged_over_whole_periods():
    # a ripple at the period averages to its mean over whole periods only
    ripple = outbuf.measure(waveform(supply=lambda t: 5e-6 + 4e-6 * np.sin(2 * np.pi * t / PERIOD)), VDD)
    assert ripple["supply_ua"] == pytest.approx(5, rel=1e-4)


@pytest.mark.parametrize("current, passes", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_supply_must_be_drawn(current, passes):
    wave = waveform(supply=lambda t: current + 0 * t)
    if passes:
        assert outbuf.measure(wave, VDD)["supply_ua"] == pytest.approx(1e-3)
    else:
        with pytest.raises(BenchLogError, match="not drawn from the supply"):
            outbuf.measure(wave, VDD)


@pytest.mark.parametrize("where", [4, 9])
def test_lowest_high_level_is_taken_in_either_period(where):
    highs = [VDD] * 12
    highs[where] = 0.92 * VDD
    assert outbuf.measure(waveform(highs=highs), VDD)["high_frac"] == pytest.approx(0.92)


@pytest.mark.parametrize("where", [4, 9])
def test_highest_low_level_is_taken_in_either_period(where):
    lows = [0.0] * 12
    lows[where] = 0.07 * VDD
    assert outbuf.measure(waveform(lows=lows), VDD)["low_frac"] == pytest.approx(0.07)


@pytest.mark.parametrize("high, low, expected", [(0.93, 0.02, 0.93), (0.99, 0.08, 0.92), (0.95, 0.05, 0.95)])
def test_reach_is_the_worse_rail(high, low, expected):
    assert outbuf.reach({"high_frac": high, "low_frac": low}) == pytest.approx(expected)


@pytest.mark.parametrize("where", [4, 9])
def test_slowest_edge_is_taken_in_either_period(where):
    edges = [2e-9] * 12
    edges[where] = 5e-9
    figures = outbuf.measure(waveform(edges=edges), VDD)
    assert figures["rise_ns"] == pytest.approx(4, rel=1e-3) and figures["fall_ns"] == pytest.approx(4, rel=1e-3)


def test_settling_periods_are_not_counted():
    # a level off the rail in the first three periods is not counted
    highs = [0.5 * VDD + 0.1] * 3 + [VDD] * 9
    assert outbuf.measure(waveform(highs=highs), VDD)["high_frac"] == 1


@pytest.mark.parametrize("cycles, passes", [(8, True), (7, False)])
def test_fewest_whole_periods(cycles, passes):
    # after three settling periods, 8 cycles leave four whole output periods and 7 leave three
    if passes:
        assert outbuf.measure(waveform(cycles=cycles), VDD)["periods"] == outbuf.LEAST_PERIODS
    else:
        with pytest.raises(BenchLogError, match="3 whole periods after settling, fewer than 4"):
            outbuf.measure(waveform(cycles=cycles), VDD)


@pytest.mark.parametrize("ratio, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_output_period_against_the_input(ratio, passes):
    wave = waveform()
    wave["v(out)"] = trapezoid(wave["time"], PERIOD * ratio, 50, 2e-9, 0, VDD, PERIOD / 4 + 3e-9)
    if passes:
        assert outbuf.measure(wave, VDD)["periods"] >= outbuf.LEAST_PERIODS
    else:
        with pytest.raises(BenchLogError, match="against the input's"):
            outbuf.measure(wave, VDD)


def test_output_at_half_the_input_frequency_refused():
    wave = waveform()
    wave["v(out)"] = trapezoid(wave["time"], 2 * PERIOD, 50, 2e-9, 0, VDD, PERIOD / 4)
    with pytest.raises(BenchLogError, match="against the input's"):
        outbuf.measure(wave, VDD)


def test_stuck_output_refused():
    wave = waveform()
    wave["v(out)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(BenchLogError, match="0 whole periods"):
        outbuf.measure(wave, VDD)


def test_still_input_refused():
    wave = waveform()
    wave["v(in)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchLogError, match="fewer than two rising edges"):
        outbuf.measure(wave, VDD)


def test_crossings_interpolated():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 4.0])
    assert list(outbuf.crossings(times, values, 1.0, True)) == [0.5, 2.25]
    assert list(outbuf.crossings(times, values, 1.0, False)) == [1.5]


# waveform files

def test_waveform_file_read_back(tmp_path):
    wave = waveform()
    read = outbuf.read_waveform(write_wave(tmp_path / "w.txt", wave))
    assert outbuf.measure(read, VDD)["duty_pct"] == pytest.approx(outbuf.measure(wave, VDD)["duty_pct"], abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: ["time v(in) v(out)"] + lines[1:], "does not start with the columns"),
    (lambda lines: lines[:2], "holds 1 samples"),
    (lambda lines: lines[:5] + ["0.1 0.2 x 0.4 0.5"] + lines[6:], "line 6 of"),
    (lambda lines: lines[:5] + ["1e-9 0 0 0"] + lines[6:], "line 6 of"),
    (lambda lines: lines[:5] + [lines[4]] + lines[6:], "time does not rise at line 6"),
    (lambda lines: lines[:5] + ["5e-9 nan 0 0 0"] + lines[6:], "line 6 of"),
    (lambda lines: [], "does not start with the columns"),
])
def test_garbled_waveform_refused(tmp_path, edit, message):
    lines = write_wave(tmp_path / "w.txt", waveform(cycles=1)).read_text().splitlines()
    (tmp_path / "w.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(BenchLogError, match=re.escape(message)):
        outbuf.read_waveform(tmp_path / "w.txt")


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        outbuf.read_waveform(tmp_path / "outbuf_fast.txt")


# decks

BENCH_TEXT = """\
** sch_path: outbuf.sch
**.subckt outbuf
vsupply vdd GND {vdd}
xdut vdd_buf GND in vbp vbn out outbuf
**** begin user architecture code
.param vdd=3.3
.param iref=8u point=1.5 freq=15e6
**.ends

.subckt outbuf VDD VSS IN VBP VBN OUT
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

.end
"""
CELLS = "* outbuf, extracted by Magic\n.subckt outbuf VDD VSS IN VBP VBN OUT\nX0 OUT IN VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"


def test_buffer_deck_takes_the_extracted_cell_and_the_current():
    deck = outbuf.buffer_deck("* typical\n.param vdd=2.7\n", CELLS, BENCH_TEXT, 7.5e-6)
    assert len(re.findall(r"(?m)^\.subckt outbuf", deck)) == 1 and "X0 OUT IN" in deck and "XMN" not in deck
    assert ".param iref=7.5e-06 point=1.5 freq=15e6" in deck
    assert re.findall(r"(?m)^\.param vdd=\S+$", deck) == [".param vdd=2.7"]
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("cells, bench, message", [
    (CELLS.replace("IN VBP VBN OUT", "IN VBP OUT"), BENCH_TEXT, "holds no .subckt outbuf VDD VSS IN VBP VBN OUT"),
    (CELLS, BENCH_TEXT.replace(".subckt outbuf VDD", ".subckt other VDD"), "no .subckt outbuf of its own"),
    (CELLS, BENCH_TEXT.replace(".param iref=8u point=1.5", ".param point=1.5"), "sets iref on 0 .param lines"),
    (CELLS, BENCH_TEXT.replace(".param vdd=3.3\n", ".param iref=8u\n"), "sets iref on 2 .param lines"),
])
def test_buffer_deck_refused(cells, bench, message):
    with pytest.raises(BenchLogError, match=re.escape(message)):
        outbuf.buffer_deck("* typical\n", cells, bench, 8e-6)


@pytest.mark.parametrize("printed, message", [
    ("iref_ua = 7.9\n", None),
    ("isense_ua = 7.9\n", "printed no iref_ua"),
    ("iref_ua = 0\n", "is not a current"),
    ("iref_ua = -1e-3\n", "is not a current"),
    ("iref_ua = 7.9 uA\n", "is not 'name = number'"),
])
def test_reference_current_read_from_the_bias_bench(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(outbuf.benchlog, "run_deck", lambda folder, name, text: printed)
    if message is None:
        assert outbuf.reference_current(tmp_path, "* typical\n") == pytest.approx(7.9e-6)
    else:
        with pytest.raises(BenchLogError, match=re.escape(message)):
            outbuf.reference_current(tmp_path, "* typical\n")


def run_script(folder, env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "outbuf.py"), str(folder)], capture_output=True,
                          text=True, cwd=ROOT, env=env, timeout=600)


@pytest.mark.parametrize("drop, message", [
    ("SIGNOFF_VDD", "SIGNOFF_VDD is not set"),
    ("SIGNOFF_HEADER", "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST is not set"),
])
def test_script_without_its_environment_refused(tmp_path, drop, message):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_VDD="3.3", SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "c.spice"))
    del env[drop]
    done = run_script(tmp_path, env)
    assert done.returncode != 0 and done.stdout == "" and message in done.stderr


def test_script_with_a_missing_header_refused(tmp_path):
    env = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "c.spice"))
    done = run_script(tmp_path, env)
    assert done.returncode != 0 and done.stdout == "" and "h.spice" in done.stderr


# the whole bench on the schematic buffer at typical

def test_schematic_buffer_at_typical(tmp_path):
    needs("ngspice")
    netlist = ROOT / "build" / "netlist" / "outbuf.spice"
    for path in (netlist, outbuf.BENCH, outbuf.BIAS_BENCH):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    models = Path(os.environ["PDK_ROOT"]) / node_charge.KIT / "libs.tech" / "ngspice" / "models"
    header = ["* typical", *(f".lib {models / name} {section}" for name, section in node_charge.LIBRARIES),
              ".option seed=1 klu", ".temp 27", ".param vdd=3.3", ""]
    (tmp_path / "header.spice").write_text("\n".join(header))
    (tmp_path / ".spiceinit").write_text(node_charge.spiceinit(os.environ["PDK_ROOT"]))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env.update(SIGNOFF_VDD="3.3", SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist))
    done = run_script(tmp_path, env)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    # the bias's schematic gives about 8 uA at typical
    assert 7 < figures["bench_iref_ua"] < 9
    assert 45 < figures["duty_pct"] < 55 and figures["reach_frac"] > 0.9
    # the 100 fF load alone takes 100 fF x 3.3 V x 15 MHz = 4.95 uA
    assert 4.95 < figures["supply_15mhz_ua"] < 10
    assert 0 < figures["supply_ua"] < figures["supply_15mhz_ua"]
    assert 3 < figures["input_ff"] < 20
