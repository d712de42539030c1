import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT, needs, printed, refused

sys.path.insert(0, str(ROOT / "benches"))
import node_charge  # noqa: E402
import vtoi  # noqa: E402
import vtoi_loop  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

INPUTS = [round(-0.25 + 0.025 * index, 4) for index in range(21)]


def run_script(name, *arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / name), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT, env=env)


# sweep post script

SHIFTS = (-0.125, 0.0, 0.125)
VDD = 3.3


def sweep_rows(inputs, currents, iref=8e-6, resistance=125e3, supply=15e-6, shift=0.0):
    common = VDD / 2 + shift
    return "".join(f" {value:.10e}  {current:.10e}  {iref:.10e}  {resistance:.10e}  {supply:.10e}  {common:.10e} \n"
                   for value, current in zip(inputs, currents))


def write_sweep(folder, inputs, currents, sweeps=None):
    """A run folder with a sweep file of one sweep per common mode; `sweeps` overrides the rows of each."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("")
    if isinstance(inputs, str):
        (folder / vtoi.SWEEP_FILE).write_text(inputs)
    elif inputs is not None or sweeps is not None:
        rows = sweeps if sweeps is not None else [sweep_rows(inputs, currents, shift=shift) for shift in SHIFTS]
        header = " v-sweep  i(vid)  i(viref)  rv  i(vddvtoi)  v(vcm)\n"
        (folder / vtoi.SWEEP_FILE).write_text(header + "".join(rows))
    return folder / "run.log"


def run_sweep(log, vdd=VDD):
    return run_script("vtoi.py", log, env=dict(os.environ, SIGNOFF_VDD=str(vdd)))


def figure_lists(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def test_three_point_linearity():
    # line through (-0.25, -4), (0, 0.1), (0.25, 4) uA: slope 16 uA/V, offset 0.0333 uA; residuals -0.0333, 0.0667 and
    # -0.0333 uA, so 0.0667 / 8 uA = 0.833 % of span; 2 / 125 kOhm is 16 uA/V, and the lesser end 4 uA is 0.5 of 8 uA
    slope, offset = vtoi.line_fit([-0.25, 0.0, 0.25], [-4e-6, 0.1e-6, 4e-6])
    assert slope == pytest.approx(16e-6, rel=1e-12)
    assert offset == pytest.approx(0.1e-6 / 3, rel=1e-9)
    found = vtoi.figures([-0.25, 0.0, 0.25], [-4e-6, 0.1e-6, 4e-6], 8e-6, 125e3)
    assert found["linearity_pct_span"] == pytest.approx(100 * (0.2e-6 / 3) / 8e-6, rel=1e-9)
    assert found["linearity_pct_span"] == pytest.approx(0.8333, abs=1e-4)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["reach"] == pytest.approx(0.5, rel=1e-12)


def test_every_common_mode_prints_its_figures(tmp_path):
    currents = [16e-6 * value for value in INPUTS]
    found = figure_lists(run_sweep(write_sweep(tmp_path, INPUTS, currents)))
    for name in ("iref_ua", "rv_kohm", "offset_na", "supply_ua", "gain_error_pct", "linearity_pct_span", "reach"):
        assert len(found[name]) == 3, name
    assert found["iref_ua"] == pytest.approx([8.0] * 3)
    assert found["rv_kohm"] == pytest.approx([125.0] * 3)
    assert found["supply_ua"] == pytest.approx([15.0] * 3)


@pytest.mark.parametrize("bump_na, figure", [(8.5, 0.10119), (8.3, 0.09881)])
def test_linearity_around_limit(tmp_path, bump_na, figure):
    # 16 uA/V with a bump d at 0 V only: the slope keeps 16 uA/V, the offset is d / 21, and the residual at 0 V is
    # 20 d / 21 against an 8 uA span, so 8.5 nA gives 0.10119 % and 8.3 nA gives 0.09881 %
    currents = [16e-6 * value + (bump_na * 1e-9 if value == 0 else 0.0) for value in INPUTS]
    found = figure_lists(run_sweep(write_sweep(tmp_path, INPUTS, currents)))
    assert found["linearity_pct_span"] == pytest.approx([figure] * 3, abs=1e-5)
    assert (found["linearity_pct_span"][0] > 0.1) is (bump_na > 8.4)
    assert found["gain_error_pct"] == pytest.approx([0.0] * 3, abs=1e-6)
    assert found["offset_na"] == pytest.approx([bump_na] * 3, rel=1e-4)


def test_one_common_mode_off_the_line_shows(tmp_path):
    line = [16e-6 * value for value in INPUTS]
    bent = [current + (8.5e-9 if value == 0 else 0.0) for value, current in zip(INPUTS, line)]
    rows = [sweep_rows(INPUTS, line, shift=SHIFTS[0]), sweep_rows(INPUTS, bent, shift=SHIFTS[1]), sweep_rows(INPUTS, line, shift=SHIFTS[2])]
    found = figure_lists(run_sweep(write_sweep(tmp_path, None, None, sweeps=rows)))
    assert found["linearity_pct_span"][1] == pytest.approx(0.10119, abs=1e-5)
    assert max(found["linearity_pct_span"][0::2]) < 1e-6


@pytest.mark.parametrize("low_ua, high_ua", [(-4.2, 4.0), (-4.0, 4.2)])
def test_reach_takes_the_lesser_end(tmp_path, low_ua, high_ua):
    currents = [16e-6 * value for value in INPUTS]
    currents[0], currents[-1] = low_ua * 1e-6, high_ua * 1e-6
    found = figure_lists(run_sweep(write_sweep(tmp_path, INPUTS, currents)))
    assert found["reach"] == pytest.approx([0.5] * 3, rel=1e-4)


@pytest.mark.parametrize("first, second", [(14e-6, 16e-6), (16e-6, 14e-6)])
def test_supply_takes_the_largest_point(tmp_path, first, second):
    currents = [16e-6 * value for value in INPUTS]
    rows = []
    for shift in SHIFTS:
        text = sweep_rows(INPUTS, currents, shift=shift).splitlines(keepends=True)
        text[0] = sweep_rows(INPUTS[:1], currents[:1], supply=first, shift=shift)
        text[-1] = sweep_rows(INPUTS[-1:], currents[-1:], supply=second, shift=shift)
        rows.append("".join(text))
    found = figure_lists(run_sweep(write_sweep(tmp_path, None, None, sweeps=rows)))
    assert found["supply_ua"] == pytest.approx([16.0] * 3)


@pytest.mark.parametrize("slope, error", [(-16e-6, 200.0), (8e-6, 50.0), (16.32e-6, 2.0)])
def test_gain_error_catches_sign_and_scale(tmp_path, slope, error):
    found = figure_lists(run_sweep(write_sweep(tmp_path, INPUTS, [slope * value for value in INPUTS])))
    assert found["gain_error_pct"] == pytest.approx([error] * 3, rel=1e-4)


def test_short_sweep_fails(tmp_path):
    log = write_sweep(tmp_path, INPUTS[:20], [16e-6 * value for value in INPUTS[:20]])
    refused(run_sweep(log), "20 points")


def test_sweep_short_of_an_end_fails(tmp_path):
    inputs = [round(-0.2 + 0.0225 * index, 6) for index in range(21)]
    refused(run_sweep(write_sweep(tmp_path, inputs, [16e-6 * value for value in inputs])), "short of")


def test_sweep_without_zero_fails(tmp_path):
    inputs = [round(-0.25 + 0.5 * index / 21, 6) for index in range(22)]
    refused(run_sweep(write_sweep(tmp_path, inputs, [16e-6 * value for value in inputs])), "no point at 0 V")


def test_missing_sweep_fails(tmp_path):
    refused(run_sweep(write_sweep(tmp_path, None, None)), vtoi.SWEEP_FILE)


@pytest.mark.parametrize("kept, message", [((0, 1), "not at"), ((0, 2), "not at"), ((0, 1, 2, 2), "not at")])
def test_missing_or_extra_common_mode_fails(tmp_path, kept, message):
    currents = [16e-6 * value for value in INPUTS]
    rows = [sweep_rows(INPUTS, currents, shift=SHIFTS[index]) for index in kept]
    refused(run_sweep(write_sweep(tmp_path, None, None, sweeps=rows)), message)


def test_common_mode_against_another_supply_fails(tmp_path):
    refused(run_sweep(write_sweep(tmp_path, INPUTS, [16e-6 * value for value in INPUTS]), vdd=3.6), "not at")


def test_missing_supply_fails(tmp_path):
    log = write_sweep(tmp_path, INPUTS, [16e-6 * value for value in INPUTS])
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    refused(run_script("vtoi.py", log, env=environment), "SIGNOFF_VDD")


def good_sweep():
    return " v-sweep i(vid) i(viref) rv i(vddvtoi) v(vcm)\n" + "".join(
        f" {value} {16e-6 * value} 8e-06 125000 1.5e-05 {VDD / 2 + shift}\n" for shift in SHIFTS for value in INPUTS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" 0.0 0.0 ", " 0.0 0.0x ", 1), "line 12"),
    (lambda text: text.replace(" 0.0 0.0 8e-06", " 0.0 8e-06", 1), "line 12"),
    (lambda text: text.replace(" 0.0 0.0 ", " 0.0 nan ", 1), "line 12"),
    (lambda text: text.replace(" 0.0 0.0 8e-06 125000 1.5e-05 1.525\n", " 0.0 0.0 8e-06 125000 1.5e-05 1.525 1.0\n", 1), "line 12"),
    (lambda text: text.replace("\n 0.025 ", "\n -0.025 ", 1), "fewer than"),
    (lambda text: text.replace(" 125000 ", " -125000 ", 1), "positive"),
    (lambda text: "", "no points"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    text = good_sweep()
    assert change(text) != text
    refused(run_sweep(write_sweep(tmp_path, change(text), None)), message)


# gain of the schematic at typical against the hand value

# SG13G2 Process Specification Rev. 1.2, section 2.8 Rppd: sheet resistance 260 Ohm (target), line width delta 6 nm,
# metal-to-body resistance 35 Ohm um at each head
RPPD_OHM_PER_SQUARE = 260.0
RPPD_WIDTH_DELTA_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0
# R_V is eight rppd 0.5u x 26.85u in series (xschem/cells/vtoi.sch)
R_V_PARTS = 8
R_V_LENGTH_UM = 26.85
R_V_WIDTH_UM = 0.5


def hand_resistance():
    squares = R_V_LENGTH_UM / (R_V_WIDTH_UM + RPPD_WIDTH_DELTA_UM)
    return R_V_PARTS * (RPPD_OHM_PER_SQUARE * squares + 2 * RPPD_HEAD_OHM_UM / R_V_WIDTH_UM)


def test_hand_resistance():
    # 8 x (260 x 26.85 / 0.506 + 2 x 35 / 0.5) = 8 x (13796.4 + 140) = 111491 Ohm, so 2 / R_V = 17.939 uA/V
    assert hand_resistance() == pytest.approx(111491, rel=1e-5)
    assert 2 / hand_resistance() * 1e6 == pytest.approx(17.939, rel=1e-4)


def test_typical_gain_against_hand_value(tmp_path):
    # the committed sweep is the vtoi bench on the schematic at typical, 3.3 V; its slope at VDD/2 sits about 1 % above
    # 2 / R_V by hand, which leaves out the kit model's own width offset; a factor of 2 or a sign lands far outside
    text = (CASES / "vtoi_typical.log").read_text()
    assert "tt, 3.3 v, 27 c" in text
    shutil.copy(CASES / "vtoi_typical_sweep.txt", tmp_path / vtoi.SWEEP_FILE)
    (tmp_path / "run.log").write_text(text)
    found = figure_lists(run_sweep(tmp_path / "run.log"))
    hand = 2 / hand_resistance() * 1e6
    middle = vtoi.COMMON_SHIFTS_V.index(0.0)
    assert found["slope_ua_per_v"][middle] == pytest.approx(hand, rel=0.03)
    assert found["rv_kohm"][middle] * 1e3 == pytest.approx(hand_resistance(), rel=0.03)
    assert found["gain_error_pct"][middle] < 0.5


# settling post script

STEP_S = 5e-9


def samples(stop):
    return [index * STEP_S for index in range(round(stop / STEP_S) + 1)]


def ramp(start_s, end_s, final):
    """0 until start_s, a straight line to final at end_s, flat after; it enters a 5 % band at 95 % of the line."""
    def value(time):
        if time <= start_s:
            return 0.0
        return final * min((time - start_s) / (end_s - start_s), 1.0)
    return value


def write_ramp(folder, reference, output, stop=8e-6):
    times = samples(stop)
    rows = "".join(f" {time:.10e}  {reference(time):.10e}  {output(time):.10e} \n" for time in times)
    (folder / "vtoi_ramp.txt").write_text(" time              i(viref)          i(vid)           \n" + rows)


def step_input(first=-0.25, last=0.25, at_s=1.5e-6, edge_s=10e-9):
    return lambda time: first + (last - first) * min(max((time - at_s) / edge_s, 0.0), 1.0)


def overshooting(before, final, peak, at_s=1.5e-6):
    """before until at_s, straight to peak at at_s + 1 us, straight back to final 1 us later, flat after."""
    def value(time):
        if time <= at_s:
            return before
        if time <= at_s + 1e-6:
            return before + (peak - before) * (time - at_s) / 1e-6
        return peak + (final - peak) * min((time - at_s - 1e-6) / 1e-6, 1.0)
    return value


def write_step(folder, difference, output, stop=7e-6):
    times = samples(stop)
    rows = "".join(f" {time:.10e}  {difference(time):.10e}  {output(time):.10e} \n" for time in times)
    (folder / "vtoi_step.txt").write_text(" time              v(vdiff)          i(vid)           \n" + rows)


def settling_run(folder, reference=None, output=None, difference=None, step_output=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("")
    write_ramp(folder, reference or ramp(1e-6, 3e-6, 8e-6), output or ramp(2e-6, 4e-6, -4.5e-6))
    write_step(folder, difference or step_input(), step_output or overshooting(-4.5e-6, 4.5e-6, 4.95e-6))
    return run_script("settling.py", folder / "run.log")


def test_settling_waveforms(tmp_path):
    # I(IREF) from 1 to 3 us enters its band at 2.9 us; Id from 2 to 4 us at 3.9 us, 1.0 us after the bias;
    # the step's midpoint is at 1.505 us, Id peaks at 4.95 uA (5 % of the 9 uA step) and falls to 4.5 uA,
    # entering 4.5 + 0.09 uA at 2.5 + 0.8 = 3.3 us, 1.795 us after the step
    figures = printed(settling_run(tmp_path))
    assert figures["bias_settled_us"] == pytest.approx(2.9, abs=1e-6)
    assert figures["vtoi_settled_us"] == pytest.approx(3.9, abs=1e-6)
    assert figures["after_bias_us"] == pytest.approx(1.0, abs=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["step_settle_us"] == pytest.approx(1.795, abs=1e-6)


@pytest.mark.parametrize("figure", [3.01, 2.99])
def test_settling_around_limit(tmp_path, figure):
    # Id rising from 2 us enters its band at 2 + 0.95 (end - 2) us, which is 2.9 us + figure
    end = 2e-6 + (2.9e-6 + figure * 1e-6 - 2e-6) / 0.95
    figures = printed(settling_run(tmp_path, output=ramp(2e-6, end, -4.5e-6)))
    assert figures["after_bias_us"] == pytest.approx(figure, abs=1e-4)
    assert (figures["after_bias_us"] > 3) is (figure > 3)


def test_vtoi_before_bias_reads_zero(tmp_path):
    figures = printed(settling_run(tmp_path, reference=ramp(1e-6, 4e-6, 8e-6), output=ramp(1e-6, 2e-6, -4.5e-6)))
    assert figures["vtoi_settled_us"] < figures["bias_settled_us"]
    assert figures["after_bias_us"] == 0


@pytest.mark.parametrize("first, before, final, peak", [(-0.25, -4.5e-6, 4.5e-6, 4.95e-6), (0.25, 4.5e-6, -4.5e-6, -4.95e-6)])
def test_overshoot_both_directions(tmp_path, first, before, final, peak):
    figures = printed(settling_run(tmp_path, difference=step_input(first, -first), step_output=overshooting(before, final, peak)))
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("peak_ua, figure", [(5.409, 10.1), (5.391, 9.9)])
def test_overshoot_around_limit(tmp_path, peak_ua, figure):
    figures = printed(settling_run(tmp_path, step_output=overshooting(-4.5e-6, 4.5e-6, peak_ua * 1e-6)))
    assert figures["overshoot_pct"] == pytest.approx(figure, abs=1e-4)
    assert (figures["overshoot_pct"] > 10) is (figure > 10)


def test_step_without_overshoot_reads_zero(tmp_path):
    figures = printed(settling_run(tmp_path, step_output=ramp(1.5e-6, 3.5e-6, 9e-6)))
    assert figures["overshoot_pct"] == 0


def test_ringing_output_never_settles(tmp_path):
    ringing = lambda time: -4.5e-6 * (1 + 0.2 * math.sin(2 * math.pi * 1e6 * time)) if time > 2e-6 else 0.0  # noqa: E731
    refused(settling_run(tmp_path, output=ringing), "ramp run", "Id", "does not settle")


def test_late_bias_never_settles(tmp_path):
    refused(settling_run(tmp_path, reference=ramp(1e-6, 7.5e-6, 8e-6)), "ramp run", "I(IREF)", "does not settle")


def test_late_step_never_settles(tmp_path):
    refused(settling_run(tmp_path, step_output=ramp(1.5e-6, 6.5e-6, 9e-6)), "step run", "does not settle")


def test_bias_that_never_starts(tmp_path):
    refused(settling_run(tmp_path, reference=lambda time: 2e-11), "ramp run", "has not started")


def test_vtoi_without_output(tmp_path):
    refused(settling_run(tmp_path, output=lambda time: 3e-9), "ramp run", "no full-scale output")


def test_output_against_the_input_fails(tmp_path):
    refused(settling_run(tmp_path, step_output=overshooting(4.5e-6, -4.5e-6, -4.95e-6)), "step run", "against")


def test_input_that_does_not_step_fails(tmp_path):
    refused(settling_run(tmp_path, difference=lambda time: -0.25), "step run", "does not step")


@pytest.mark.parametrize("name", ["vtoi_ramp.txt", "vtoi_step.txt"])
def test_missing_waveform_fails(tmp_path, name):
    settling_run(tmp_path)
    (tmp_path / name).unlink()
    refused(run_script("settling.py", tmp_path / "run.log"), name)


GOOD_RAMP = " time i(viref) i(vid)\n 0 0 0\n 1e-6 8e-6 -4.5e-6\n 5e-6 8e-6 -4.5e-6\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_RAMP.replace(" 1e-6 8e-6 -4.5e-6", " 1e-6 8e-6x -4.5e-6"), "line 3"),
    (GOOD_RAMP.replace(" 1e-6 8e-6 -4.5e-6", " 1e-6 8e-6"), "line 3"),
    (GOOD_RAMP.replace(" 1e-6 8e-6 -4.5e-6", " 1e-6 8e-6 -4.5e-6 1"), "line 3"),
    (GOOD_RAMP.replace(" 1e-6 8e-6 -4.5e-6", " 1e-6 inf -4.5e-6"), "line 3"),
    (GOOD_RAMP.replace(" 5e-6 8e-6", " 1e-6 8e-6"), "time does not rise"),
    (" time i(viref) i(vid)\n 0 0 0\n", "too few"),
    ("", "too few"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    settling_run(tmp_path)
    (tmp_path / "vtoi_ramp.txt").write_text(text)
    refused(run_script("settling.py", tmp_path / "run.log"), message, "vtoi_ramp.txt")


# loop script: Tian's method and the phase margin

TOY = """\
* toy loop for Tian's method
G1 o 0 y 0 100u
R1 o 0 1Meg
C1 o 0 1p
R2 o x 100k
C2 x 0 1p
R3 x 0 100k
Cy y 0 1p
VPRB x y dc 0 ac 0
IPRB 0 x dc 0 ac 0
"""


def toy_gain(frequency, gm=100e-6, r1=1e6, c1=1e-12, r2=100e3, c2=1e-12, r3=100e3, cy=1e-12):
    """gm Zo Zx / (R2 + Zx), Zx = R3 || 1 / s (C2 + Cy), Zo = R1 || 1 / s C1 || (R2 + Zx)"""
    s = 2j * math.pi * frequency
    shunt = 1 / (1 / r3 + s * (c2 + cy))
    output = 1 / (1 / r1 + s * c1 + 1 / (r2 + shunt))
    return gm * output * shunt / (r2 + shunt)


def test_toy_dc_gain():
    # 100 uS x (1 MOhm || 200 kOhm) x 1/2 = 8.333
    assert toy_gain(1e-3).real == pytest.approx(8.3333, rel=1e-4)


def test_toy_loop_against_analytic_gain(tmp_path):
    needs("ngspice")
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op", *vtoi_loop.tian_runs("vprb", "iprb", "x", "toy"), ".endc", ".end", ""])
    (tmp_path / "toy.sp").write_text(TOY + control)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    frequencies, gains = vtoi_loop.loop_gains(vtoi_loop.read_ac(tmp_path / "toy_1.txt"), vtoi_loop.read_ac(tmp_path / "toy_2.txt"))
    for frequency, gain in zip(frequencies[::20], gains[::20]):
        assert abs(gain - toy_gain(frequency)) < 1e-3 * abs(toy_gain(frequency)), frequency
    margin, crossing = vtoi_loop.phase_margin(frequencies, gains)
    exact = 10 ** brentq(lambda exponent: abs(toy_gain(10 ** exponent)) - 1, 3, 9)
    exact_margin = 180 + math.degrees(cmath.phase(toy_gain(exact)))
    # 3.025 MHz and 52.96 deg
    assert exact == pytest.approx(3.0247e6, rel=1e-3)
    assert margin == pytest.approx(exact_margin, abs=1.0)
    assert crossing == pytest.approx(exact, rel=0.01)


def synthetic(points):
    """Gains on a log grid through (frequency, |T|, phase in deg) points, straight between them in log f."""
    frequencies = [10 ** (index / 50) for index in range(0, 351)]
    gains = []
    for frequency in frequencies:
        position = math.log10(frequency)
        for (low, low_gain, low_phase), (high, high_gain, high_phase) in zip(points, points[1:]):
            if math.log10(low) <= position <= math.log10(high):
                share = (position - math.log10(low)) / (math.log10(high) - math.log10(low))
                magnitude = 10 ** (math.log10(low_gain) + share * (math.log10(high_gain) - math.log10(low_gain)))
                gains.append(magnitude * cmath.exp(1j * math.radians(low_phase + share * (high_phase - low_phase))))
                break
    return frequencies, gains


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_least_of_two_crossings(first, second):
    # |T| falls through 1 at 100 Hz, comes back above 1, and falls through 1 again at 100 kHz
    frequencies, gains = synthetic([(1, 10, 0), (100, 1, first), (1e3, 0.5, first), (1e4, 2, second), (1e5, 1, second), (1e7, 0.01, second)])
    margin, crossing = vtoi_loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossing == pytest.approx(1e5 if second < first else 100, rel=1e-6)


@pytest.mark.parametrize("phase, margin", [(-120.5, 59.5), (-119.5, 60.5)])
def test_margin_either_side_of_limit(phase, margin):
    # the phase is flat at the crossing, so the margin is 180 deg plus that phase, just under and just over 60 deg
    frequencies, gains = synthetic([(1, 100, 0), (1e3, 10, phase), (1e5, 0.1, phase), (1e7, 0.001, phase)])
    found, crossing = vtoi_loop.phase_margin(frequencies, gains)
    assert found == pytest.approx(margin, abs=1e-6)
    assert crossing == pytest.approx(1e4, rel=1e-6)
    assert (found >= 60) is (margin > 60)


@pytest.mark.parametrize("values, least", [
    (((0.3, 0.2), (0.4, 0.5), (0.6, 0.049)), (0.049, "mp1", 0.25)),
    (((0.3, 0.2), (0.051, 0.5), (0.6, 0.2)), (0.051, "mi1b", 0.0)),
])
def test_saturation_margin_either_side_of_limit(values, least):
    margins = vtoi_loop.saturation_margins(operating_points(*values), {"mi1b": "sg13_hv_nmos", "mp1": "sg13_hv_pmos"})
    assert vtoi_loop.least_saturation(margins) == least


def test_phase_unwrapped_past_minus_180():
    # the phase runs on to -200 deg at the crossing, a margin of -20 deg and not 340 deg
    frequencies, gains = synthetic([(1, 10, 0), (100, 3, -150), (1e4, 1, -200), (1e7, 0.01, -250)])
    margin, _ = vtoi_loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(-20.0, abs=1e-6)


def test_no_crossing_fails():
    frequencies, gains = synthetic([(1, 10, 0), (1e7, 2, -90)])
    with pytest.raises(BenchLogError, match="no crossing"):
        vtoi_loop.phase_margin(frequencies, gains)


def test_no_gain_at_lowest_frequency_fails():
    frequencies, gains = synthetic([(1, 0.9, 0), (1e7, 0.01, -90)])
    with pytest.raises(BenchLogError, match="lowest frequency"):
        vtoi_loop.phase_margin(frequencies, gains)


def test_positive_feedback_fails():
    frequencies, gains = synthetic([(1, 10, 180), (1e7, 0.01, 90)])
    with pytest.raises(BenchLogError, match="positive"):
        vtoi_loop.phase_margin(frequencies, gains)


GOOD_AC = " frequency v(ra) v(ra) i(vprb1) i(vprb1)\n 1 0.9 0 0 0\n 10 0.9 -0.01 0 0\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_AC.replace(" 10 0.9 -0.01 0 0", " 10 0.9 -0.01 0"), "line 3"),
    (GOOD_AC.replace(" 10 0.9 -0.01 0 0", " 10 0.9 x 0 0"), "line 3"),
    (GOOD_AC.replace(" 10 0.9 -0.01 0 0", " 10 nan -0.01 0 0"), "line 3"),
    (GOOD_AC.replace(" 10 ", " 1 "), "does not rise"),
    (" frequency v(ra) v(ra) i(vprb1) i(vprb1)\n 1 0.9 0 0 0\n", "too few"),
])
def test_garbled_ac_fails(tmp_path, text, message):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(BenchLogError, match=message):
        vtoi_loop.read_ac(tmp_path / "ac.txt")


def test_runs_at_other_frequencies_fail():
    run_1 = ([1.0, 10.0], [0.9, 0.9], [0.0, 0.0])
    run_2 = ([1.0, 20.0], [9.0, 9.0], [0.0, 0.0])
    with pytest.raises(BenchLogError, match="same frequencies"):
        vtoi_loop.loop_gains(run_1, run_2)


# loop script: the probed netlist and the operating points

VTOI = """\
.subckt vtoi VDD VSS VINP VINN IVTOI IOUT
XMI1B D1 RA T1 VSS sg13_hv_nmos w=40u l=6u ng=4 m=1
XMI2B D2 RB T2 VSS sg13_hv_nmos w=40u l=6u ng=4 m=1
XMP1 RA O1 VDD VDD sg13_hv_pmos w=12u l=12u ng=1 m=1
XMCM VSS RM VSS VSS sg13_hv_nmos w=120u l=10u ng=12 m=1
XRV1 RA RB VSS rppd w=0.5e-6 l=53.7e-6 m=1 b=0
.ends
"""


def test_probed_netlist():
    text = vtoi_loop.probed(VTOI)
    assert text.splitlines()[0] == ".subckt vtoi_probe VDD VSS VINP VINN IVTOI IOUT RA RA_GATE RB RB_GATE"
    assert "XMI1B D1 RA_GATE T1 VSS" in text
    assert "XMI2B D2 RB_GATE T2 VSS" in text
    assert "XMP1 RA O1 VDD VDD" in text
    assert vtoi_loop.transistors(VTOI) == {"mi1b": "sg13_hv_nmos", "mi2b": "sg13_hv_nmos", "mp1": "sg13_hv_pmos"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMI1B D1 RA T1", "XMI1B D1 RB T1"), "not on RA"),
    (lambda text: text.replace("XMI2B D2 RB T2 VSS sg13_hv_nmos w=40u l=6u ng=4 m=1\n", ""), "0 devices XMI2B"),
    (lambda text: text.replace("IVTOI IOUT", "IOUT IVTOI"), "ports"),
])
def test_probed_netlist_refuses_other_cells(change, message):
    with pytest.raises(BenchLogError, match=message):
        vtoi_loop.probed(change(VTOI))


def operating_points(*values):
    return "".join(f"operating point at {value} V\n@n.xdut.xmi1b.nsg13_hv_nmos[vsat] = {first}\n@n.xdut.xmp1.nsg13_hv_pmos[vsat] = {second}\n"
                   for value, (first, second) in zip(vtoi_loop.INPUTS, values))


@pytest.mark.parametrize("values, least", [
    (((0.3, 0.2), (0.4, 0.5), (0.6, 0.05)), (0.05, "mp1", 0.25)),
    (((0.3, 0.05), (0.4, 0.5), (0.6, 0.2)), (0.05, "mp1", -0.25)),
    (((0.04, 0.2), (0.4, 0.5), (0.6, 0.05)), (0.04, "mi1b", -0.25)),
])
def test_least_saturation_margin(values, least):
    margins = vtoi_loop.saturation_margins(operating_points(*values), {"mi1b": "sg13_hv_nmos", "mp1": "sg13_hv_pmos"})
    assert vtoi_loop.least_saturation(margins) == least


def test_missing_operating_point_fails():
    with pytest.raises(BenchLogError, match="2 operating points"):
        vtoi_loop.saturation_margins(operating_points((0.3, 0.2), (0.4, 0.5)), {"mi1b": "sg13_hv_nmos", "mp1": "sg13_hv_pmos"})


def test_missing_device_fails():
    with pytest.raises(BenchLogError, match="no vsat for mc1"):
        vtoi_loop.saturation_margins(operating_points((0.3, 0.2), (0.4, 0.5), (0.6, 0.05)), {"mi1b": "sg13_hv_nmos", "mc1": "sg13_hv_pmos"})


def test_netlist_without_vtoi_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bias VDD VSS IREF ISENSE IVTOI IEXC\n.ends\n")
    (tmp_path / "header.spice").write_text("* nokit\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    refused(run_script("vtoi_loop.py", tmp_path, env=environment), "holds no .subckt vtoi")


def test_missing_header_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    refused(run_script("vtoi_loop.py", tmp_path, env=environment), "SIGNOFF_HEADER is not set")


@pytest.mark.parametrize("drain_v, saturated", [(3.2, False), (0.5, True)])
def test_pmos_vsat_sign(tmp_path, drain_v, saturated):
    # the kit's PSP model reports vds - vdsat in the device's own polarity, so a pmos in saturation reads positive
    needs("ngspice")
    models = Path(os.environ["PDK_ROOT"]) / node_charge.KIT / "libs.tech" / "ngspice" / "models"
    lines = ["* pmos vsat sign", *(f".lib {models / name} {section}" for name, section in node_charge.LIBRARIES),
             "vdd vdd 0 3.3", "vg g 0 1.0", f"vd d 0 {drain_v}", "XP d g vdd vdd sg13_hv_pmos w=12u l=12u ng=1 m=1",
             ".control", "op", "print @n.xp.nsg13_hv_pmos[vsat]", ".endc", ".end", ""]
    (tmp_path / "pmos.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text(node_charge.spiceinit(os.environ["PDK_ROOT"]))
    done = subprocess.run(["ngspice", "-b", "pmos.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    value = float(re.search(r"^@n\.xp\.nsg13_hv_pmos\[vsat\] = (\S+)", done.stdout, re.M).group(1))
    assert (value > 0) is saturated


BENCH_TEXT = """\
** sch_path: vtoi.sch
**.subckt vtoi
vsupply vdd GND {vdd}
xdut vdd_vtoi GND vinp vinn ivtoi iout vtoi
vdiff vdiff GND 0
**** begin user architecture code
.param vdd=3.3 cm=0
"""


def test_bench_circuit_takes_the_probed_cell():
    lines = vtoi_loop.bench_circuit(BENCH_TEXT).splitlines()
    assert lines[:3] == ["vsupply vdd GND {vdd}", "xdut vdd_vtoi GND vinp vinn ivtoi iout ra ra_gate rb rb_gate vtoi_probe", "vdiff vdiff GND 0"]
    assert lines[3:] == ["vprb1 ra ra_gate dc 0 ac 0", "iprb1 0 ra dc 0 ac 0", "vprb2 rb rb_gate dc 0 ac 0", "iprb2 0 rb dc 0 ac 0"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xdut vdd_vtoi", "xother vdd_vtoi"), "0 instances xdut"),
    (lambda text: text.replace("vdiff vdiff GND 0\n", ""), "no source vdiff"),
    (lambda text: text.replace("**** begin user architecture code\n", ""), "no top level"),
])
def test_bench_circuit_refuses_other_benches(change, message):
    with pytest.raises(BenchLogError, match=message):
        vtoi_loop.bench_circuit(change(BENCH_TEXT))


# a run whose operating point came from ngspice's transient fallback gives no figure

def test_sweep_after_transient_fallback_fails(tmp_path):
    log = write_sweep(tmp_path, INPUTS, [16e-6 * value for value in INPUTS])
    log.write_text("Note: Transient op started\n")
    refused(run_sweep(log), "transient fallback")


def test_settling_after_transient_fallback_fails(tmp_path):
    assert settling_run(tmp_path / "clean").returncode == 0
    folder = tmp_path / "fallback"
    settling_run(folder)
    (folder / "run.log").write_text("Note: Transient op started\n")
    refused(run_script("settling.py", folder / "run.log"), "transient fallback")
