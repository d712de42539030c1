import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, printed, refused

sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402
import pair_startup  # noqa: E402
from benchlog import BenchLogError  # noqa: E402
from sizing import POINTS, label  # noqa: E402

VDD = 3.3
EDGE = 1e-9
STEP = 0.5e-9


# start-up post script

def square(rises, stop):
    """Samples of an output that rises at each time given and falls halfway to the next rise."""
    corners = [(0.0, 0.0)]
    for first, second in zip(rises, rises[1:] + [rises[-1] + (rises[-1] - rises[-2])] if len(rises) > 1 else []):
        fall = (first + second) / 2
        corners += [(first - EDGE / 2, 0.0), (first + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.append((stop, 0.0))
    times, values, index = [], [], 0
    for step in range(round(stop / STEP) + 1):
        time = step * STEP
        while index + 1 < len(corners) - 1 and corners[index + 1][0] <= time:
            index += 1
        (t0, v0), (t1, v1) = corners[index], corners[index + 1]
        values.append(v0 if t1 <= t0 else v0 + (v1 - v0) * min(max((time - t0) / (t1 - t0), 0.0), 1.0))
        times.append(time)
    return times, values


def edges_from(periods, start=0.3e-6):
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def write_outputs(folder, reference, sense, stop=10e-6, log=""):
    folder.mkdir(parents=True, exist_ok=True)
    times, outr = square(reference, stop) if reference else ([index * STEP for index in range(round(stop / STEP) + 1)], None)
    _, outs = square(sense, stop) if sense else (None, [0.0] * len(times))
    outr = outr or [0.0] * len(times)
    rows = "".join(f" {time:.10e}  {one:.6e}  {two:.6e}\n" for time, one, two in zip(times, outr, outs))
    (folder / pair_startup.WAVE_FILE).write_text(" time  v(outr)  v(outs)\n" + rows)
    (folder / "run.log").write_text(log)
    return folder / "run.log"


def run_startup(log, vdd=str(VDD)):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pair_startup.py"), str(log)], capture_output=True,
                          text=True, cwd=ROOT, env=environment)


SETTLED = 250e-9


def starting(short, count=30, settled=SETTLED):
    """Periods that start `short` of the settled period and halve their error each period."""
    return [settled * (1 - short * 0.5 ** index) for index in range(count)]


def test_normal_pair_by_counted_edges(tmp_path):
    # OUTR: periods 24 %, 12 %, 6 % and 3 % short, then less; the first in-band period is the 4th (3 % short), and
    # three of them end at the 7th rise: 0.3 us + (0.76 + 0.88 + 0.94 + 0.97 + 0.985 + 0.9925) x 250 ns = 1.6819 us
    reference = edges_from(starting(0.24))
    sense = edges_from(starting(0.04, settled=400e-9), start=0.5e-6)
    figures = printed(run_startup(write_outputs(tmp_path, reference, sense)))
    counted = 0.3e-6 + SETTLED * sum(1 - 0.24 * 0.5 ** index for index in range(6))
    assert counted == pytest.approx(1.681875e-6, rel=1e-6)
    assert figures["outr_us"] == pytest.approx(counted * 1e6, abs=1e-3)
    assert figures["outr_us"] == pytest.approx(reference[6] * 1e6, abs=1e-3)
    # OUTS is in the band from its first period, so it settles at its 4th rise
    assert figures["outs_us"] == pytest.approx(sense[3] * 1e6, abs=1e-3)
    assert figures["time_us"] == max(figures["outr_us"], figures["outs_us"])
    assert figures["outr_period_ns"] == pytest.approx(250.0, abs=0.1)
    assert figures["outs_period_ns"] == pytest.approx(400.0, abs=0.1)


@pytest.mark.parametrize("late", ["outr", "outs"])
def test_later_output_sets_the_time_in_both_orders(tmp_path, late):
    slow = edges_from(starting(0.4, count=34))
    quick = edges_from(starting(0.0, count=34))
    reference, sense = (slow, quick) if late == "outr" else (quick, slow)
    figures = printed(run_startup(write_outputs(tmp_path, reference, sense)))
    assert figures["time_us"] == figures[f"{late}_us"]
    assert figures["time_us"] > figures["outs_us" if late == "outr" else "outr_us"]


@pytest.mark.parametrize("error, counted", [(0.049, True), (0.051, False)])
def test_band_edge(tmp_path, error, counted):
    # a first period just inside the 5 % band is counted with the rest, one just outside is not
    periods = [SETTLED * (1 - error)] + [SETTLED] * 30
    reference = edges_from(periods)
    figures = printed(run_startup(write_outputs(tmp_path, reference, edges_from([SETTLED] * 31))))
    assert figures["outr_us"] == pytest.approx((reference[3] if counted else reference[4]) * 1e6, abs=1e-3)


def test_dead_ring_gives_no_figure(tmp_path):
    refused(run_startup(write_outputs(tmp_path, edges_from([SETTLED] * 30), None)), "OUTS gives 0 periods")


def test_ring_that_settles_too_late(tmp_path):
    # still speeding up by 2 % a period at the end of the window
    periods = [SETTLED * 1.02 ** -index for index in range(30)]
    refused(run_startup(write_outputs(tmp_path, edges_from(periods), edges_from([SETTLED] * 30))), "OUTR has not settled")


def test_transient_fallback_fails(tmp_path):
    log = write_outputs(tmp_path, edges_from([SETTLED] * 30), edges_from([SETTLED] * 30), log="Note: Transient op started\n")
    refused(run_startup(log), "transient fallback")


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    refused(run_startup(tmp_path / "run.log"), pair_startup.WAVE_FILE)


@pytest.mark.parametrize("text, message", [
    (" time  v(outr)\n 0 0\n", "does not start with the columns"),
    (" time  v(outr)  v(outs)\n 0 0 0\n 1e-9 nan 0\n 2e-9 0 0\n", "line 3"),
    (" time  v(outr)  v(outs)\n 0 0 0\n 0 0 0\n 2e-9 0 0\n", "time does not rise"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / pair_startup.WAVE_FILE).write_text(text)
    (tmp_path / "run.log").write_text("")
    refused(run_startup(tmp_path / "run.log"), message)


def test_supply_unset_fails(tmp_path):
    refused(run_startup(write_outputs(tmp_path, edges_from([SETTLED] * 30), edges_from([SETTLED] * 30)), vdd=None), "SIGNOFF_VDD")


# linearity script

def test_inputs_from_the_map_by_hand():
    # 8 uA of I_ref on 16 uA/V with 16 nA of offset: 0.5 I_ref needs (-4 uA - 16 nA) / 16 uA/V = -0.251 V, past full scale;
    # at 20 uA/V it needs -0.2008 V, and 1.5 I_ref +0.1992 V
    with pytest.raises(BenchLogError, match="falls short"):
        linearity.inputs_for(8e-6, 16e-6, 16e-9)
    inputs = linearity.inputs_for(8e-6, 20e-6, 16e-9)
    assert inputs[0.5] == pytest.approx(-0.2008, abs=1e-9)
    assert inputs[1.5] == pytest.approx(0.1992, abs=1e-9)
    assert inputs[1.0] == pytest.approx(-0.0008, abs=1e-9)


@pytest.mark.parametrize("iref, gain", [(0.0, 20e-6), (8e-6, -20e-6)])
def test_map_that_makes_no_sense_fails(iref, gain):
    with pytest.raises(BenchLogError, match="positive"):
        linearity.inputs_for(iref, gain, 0.0)


LONE = {0.5: 2.0, 1.0: 4.0, 1.5: 6.0}


@pytest.mark.parametrize("low, high, reached", [
    (0.5, 1.5, True), (0.5 * 1.0099, 1.5, True), (0.5 * 1.0101, 1.5, False), (0.5, 1.5 * 0.9901, True), (0.5, 1.5 * 0.9899, False),
])
def test_reach_just_either_side_of_its_tolerance(low, high, reached):
    ratios = {0.5: low, 1.5: high}
    found = linearity.reach(ratios, LONE)
    if reached:
        linearity.check_reach(*found)
    else:
        with pytest.raises(BenchLogError, match="did not reach"):
            linearity.check_reach(*found)


def test_deck_lists_must_be_there_once():
    text = "set inputs = ( 0 )\nforeach name 1p0\n"
    assert linearity.with_list(text, "inputs", ["0.1", "-0.1"]).startswith("set inputs = ( 0.1 -0.1 )")
    assert linearity.with_names(text, ["1p5", "0p5"]).endswith("foreach name 1p5 0p5\n")
    with pytest.raises(BenchLogError):
        linearity.with_list(text, "shares", ["1"])
    with pytest.raises(BenchLogError):
        linearity.with_names(text + "foreach name 1p0\n", ["1p0"])


def canned(monkeypatch, ratios, lone=LONE, gain_ua=18.0, map_text=None):
    """Stand-ins for the three ngspice runs of the script."""
    outputs = {
        "map": map_text if map_text is not None else f"map_iref_ua = 8.0\nmap_gain_ua_per_v = {gain_ua}\nmap_offset_ua = 0.0\n",
        "pair": "".join(f"pair_{label(point)}_ratio = {ratios[point]:.10e}\n" for point in ratios),
        "lone": "".join(f"lone_{label(point)}_mhz = {value}\n" for point, value in lone.items()),
    }
    seen = {}

    def run_deck(folder, name, text, timeout=900):
        seen[name] = text
        return outputs[name]
    monkeypatch.setattr(linearity.benchlog, "run_deck", run_deck)
    monkeypatch.setattr(linearity, "BENCHES", ROOT / "build" / "benches")
    return seen


def script(monkeypatch, tmp_path, capsys, ratios, **options):
    for name in ("linearity.spice", "linearity_map.spice", "linearity_lone.spice"):
        if not (ROOT / "build" / "benches" / name).is_file():
            pytest.fail(f"build/benches/{name} is missing; run make first")
    seen = canned(monkeypatch, ratios, **options)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    code = linearity.main([str(tmp_path / "run")])
    out, err = capsys.readouterr()
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}, err, seen


def test_script_fit_by_hand(monkeypatch, tmp_path, capsys):
    # the ratio is the share of I_ref plus 0.02 (share - 1) squared; against the input, which is proportional to the
    # share less one and symmetric about it, the line's slope is 1 and it passes through the mean, 1 + 0.02 x the
    # mean of (p - 1)^2, which is 1.101 / 15 = 0.0734 over the 15 points; the ends lie (0.25 - 0.0734) x 0.02 =
    # 0.003532 above the line, against a span of 1.0: 0.3532 % of span
    ratios = {point: point + 0.02 * (point - 1) ** 2 for point in POINTS}
    lone = {0.5: 2.0 * 1.01, 1.0: 4.0, 1.5: 6.0 * 1.505 / 1.5}
    code, figures, err, seen = script(monkeypatch, tmp_path, capsys, ratios, lone=lone)
    assert code == 0, err
    mean = sum((point - 1) ** 2 for point in POINTS) / len(POINTS)
    assert mean == pytest.approx(1.101 / 15, rel=1e-9)
    assert figures["deviation_pct_span"] == pytest.approx(0.3532, abs=1e-4)
    assert figures["deviation_pct_span"] == pytest.approx(100 * 0.02 * (0.25 - mean), abs=1e-4)
    assert figures["residual_1p5_pct_span"] == pytest.approx(figures["deviation_pct_span"], abs=1e-4)
    assert figures["input_0p5_v"] == pytest.approx(-4.0 / 18.0, abs=1e-6)
    # the pair deck got every input and name from the map, largest first
    assert "foreach name 1p5 1p4 1p3" in seen["pair"]
    assert re.search(r"(?m)^set inputs = \( 0\.222222 ", seen["pair"])


def test_script_falls_short(monkeypatch, tmp_path, capsys):
    code, figures, err, _ = script(monkeypatch, tmp_path, capsys, {point: point for point in POINTS}, gain_ua=15.0)
    assert code != 0 and figures == {} and "falls short" in err


def test_script_end_not_reached(monkeypatch, tmp_path, capsys):
    # the sense ring at the high end runs only 1.45 times the reference, where the lone ring runs 1.5 times
    ratios = {point: point for point in POINTS}
    ratios[1.5] = 1.45
    code, figures, err, _ = script(monkeypatch, tmp_path, capsys, ratios)
    assert code != 0 and figures == {} and "did not reach 1.5" in err


def test_script_missing_point(monkeypatch, tmp_path, capsys):
    ratios = {point: point for point in POINTS if point != 0.7}
    code, figures, err, _ = script(monkeypatch, tmp_path, capsys, ratios)
    assert code != 0 and figures == {} and "pair_0p7_ratio" in err


def test_script_garbled_map(monkeypatch, tmp_path, capsys):
    code, figures, err, _ = script(monkeypatch, tmp_path, capsys, {point: point for point in POINTS}, map_text="map_iref_ua = eight\n")
    assert code != 0 and figures == {} and "map_iref_ua" in err


def test_script_needs_its_environment(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert linearity.main([str(tmp_path)]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# the header's supply must win over a deck's own

@pytest.mark.parametrize("text, left", [
    (".param vdd=3.3 vid=0\nx\n", ".param vid=0\nx\n"),
    (".param vdd=3.3\n.param iref=8u point=1\n", ".param iref=8u point=1\n"),
    (".param a=1 vdd = 2.7 b=2\n", ".param a=1 b=2\n"),
    (".param vddx=1\n", ".param vddx=1\n"),
])
def test_deck_loses_its_own_supply(text, left):
    assert linearity.benchlog.without_vdd(text) == left


# the post script of the testbenches that have no other

def run_operating_point(log):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "operating_point.py"), str(log)], capture_output=True, text=True, cwd=ROOT)


def test_clean_operating_point_passes(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\niref_ua = 7.9\n")
    done = run_operating_point(tmp_path / "run.log")
    assert done.returncode == 0 and done.stdout == ""


def test_operating_point_from_the_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\niref_ua = 5.76\n")
    refused(run_operating_point(tmp_path / "run.log"), "transient fallback")


def test_operating_point_without_log_fails(tmp_path):
    refused(run_operating_point(tmp_path / "run.log"), "run.log")
