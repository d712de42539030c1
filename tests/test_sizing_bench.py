import math
import os
import re
import subprocess
import sys

import pytest

from badtile import schematic, sizing
from conftest import CASES, ROOT, needs, printed, refused

sys.path.insert(0, str(ROOT / "benches"))
import node_charge  # noqa: E402
import sizing as bench  # noqa: E402

RING = ROOT / "build" / "netlist" / "ring.spice"
IREF = 8e-6


@pytest.fixture(scope="module")
def ring():
    if not RING.is_file():
        pytest.fail(f"{RING} is missing; run make first")
    return sizing.Ring.from_netlist(schematic.read(RING))


def log_text(frequencies_hz, iref_ua=8.0):
    lines = ["Circuit: * run at tt, 3.3 v, 27 c", "", f"bench_iref_ua = {iref_ua:.10e}"]
    for point, frequency in frequencies_hz.items():
        lines.append(f"window              =  {10 / frequency:.6e} targ=  2.0e-06 trig=  1.0e-06")
        lines.append(f"f_{bench.label(point)}_mhz = {frequency / 1e6:.10e}")
    return "\n".join(lines) + "\n"


def run_post(tmp_path, text=None, vdd="3.3", log=None):
    if log is None:
        log = tmp_path / "run.log"
        log.write_text(text)
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sizing.py"), str(log)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )


def against_model(ring, errors):
    """Simulated frequencies that the model misses by errors[point] (fraction of the simulated value)."""
    return {point: ring.frequency(point * IREF, 3.3) / (1 + errors.get(point, 0.0)) for point in bench.POINTS}


def straight(bumps=None, f0=4e6):
    """f0 per I_ref through the origin, plus bumps in Hz at some points."""
    bumps = bumps or {}
    return {point: f0 * point + bumps.get(point, 0.0) for point in bench.POINTS}


# model error

@pytest.mark.parametrize("worst, past", [(0.301, True), (0.299, False)])
def test_model_error_around_limit(tmp_path, ring, worst, past):
    figures = printed(run_post(tmp_path, log_text(against_model(ring, {0.5: 0.1, 1.0: 0.05, 1.5: worst}))))
    assert figures["frequency_error_pct"] == pytest.approx(100 * worst, abs=0.006)
    assert (figures["frequency_error_pct"] > 30) is past


@pytest.mark.parametrize("low, high", [(0.25, -0.1), (-0.1, 0.25), (-0.25, 0.1), (0.1, -0.25)])
def test_model_error_worst_end_in_both_orders(tmp_path, ring, low, high):
    figures = printed(run_post(tmp_path, log_text(against_model(ring, {0.5: low, 1.5: high}))))
    assert figures["model_error_0p5_pct"] == pytest.approx(100 * low, abs=0.006)
    assert figures["model_error_1p5_pct"] == pytest.approx(100 * high, abs=0.006)
    assert figures["model_error_1p0_pct"] == pytest.approx(0, abs=0.006)
    assert figures["frequency_error_pct"] == pytest.approx(25, abs=0.006)
    assert figures["model_1p0_mhz"] == pytest.approx(ring.frequency(IREF, 3.3) / 1e6, abs=1e-4)


def test_model_follows_signoff_supply(tmp_path, ring):
    figures = printed(run_post(tmp_path, log_text(against_model(ring, {})), vdd="2.7"))
    assert figures["model_0p5_mhz"] == pytest.approx(ring.frequency(0.5 * IREF, 2.7) / 1e6, abs=1e-4)


# linearity

# +1, -1, -1, +1 at 0.5, 0.9, 1.1 and 1.5 sum to zero and to zero against x, so the fitted line stays
# f0 * x and each bump is its own residual; the span is f0 over 0.5 to 1.5 I_ref
@pytest.mark.parametrize("percent, past", [(0.751, True), (0.749, False)])
def test_linearity_around_limit(tmp_path, percent, past):
    bump = percent / 100 * 4e6
    figures = printed(run_post(tmp_path, log_text(straight({0.5: bump, 0.9: -bump, 1.1: -bump, 1.5: bump}))))
    assert figures["linearity_pct_span"] == pytest.approx(percent, abs=1e-4)
    assert (figures["linearity_pct_span"] > 0.75) is past
    assert figures["residual_0p9_pct_span"] == pytest.approx(-percent, abs=1e-4)
    assert figures["residual_1p0_pct_span"] == pytest.approx(0, abs=1e-4)


def test_linearity_worst_end_in_both_orders(tmp_path):
    # the second set is the first turned about the centre of its line, so the residuals change ends and sign
    first = straight({0.5: 40e3, 1.5: -10e3})
    second = {point: 8e6 - first[round(2 - point, 2)] for point in bench.POINTS}
    one = printed(run_post(tmp_path, log_text(first)))
    other = printed(run_post(tmp_path, log_text(second)))
    assert one["linearity_pct_span"] == pytest.approx(other["linearity_pct_span"], abs=1e-4)
    assert abs(one["residual_0p5_pct_span"]) == pytest.approx(one["linearity_pct_span"], abs=1e-4)
    assert abs(other["residual_1p5_pct_span"]) == pytest.approx(other["linearity_pct_span"], abs=1e-4)
    assert abs(one["residual_1p5_pct_span"]) < one["linearity_pct_span"]


def test_linearity_three_points_by_hand():
    # x 0.5, 1, 1.5 and f 1, 2.1, 3: mean x 1, mean f 2.0333; Sxx = 0.25 + 0 + 0.25 = 0.5,
    # Sxf = -0.5 * -1.0333 + 0.5 * 0.9667 = 1.0, slope 2.0; line 1.0333, 2.0333, 3.0333;
    # residuals -0.0333, +0.0667, -0.0333 over a span of 2.0 * (1.5 - 0.5) = 2.0: -1.667, 3.333, -1.667 %
    residuals = bench.linearity([0.5, 1.0, 1.5], [1.0, 2.1, 3.0])
    assert residuals == pytest.approx([-5 / 3, 10 / 3, -5 / 3], abs=1e-9)


def test_linearity_five_points_by_hand():
    # x 0.5, 0.75, 1, 1.25, 1.5 and f 2, 3, 4.2, 5, 6: mean x 1, mean f 4.04; Sxx = 0.625,
    # Sxf = 1.02 + 0.26 + 0 + 0.24 + 0.98 = 2.5, slope 4.0; line 2.04, 3.04, 4.04, 5.04, 6.04;
    # residuals -0.04, -0.04, +0.16, -0.04, -0.04 over a span of 4.0: -1, -1, 4, -1, -1 %
    residuals = bench.linearity([0.5, 0.75, 1.0, 1.25, 1.5], [2.0, 3.0, 4.2, 5.0, 6.0])
    assert residuals == pytest.approx([-1, -1, 4, -1, -1], abs=1e-9)


def test_linearity_of_a_falling_line_fails():
    with pytest.raises(bench.BenchLogError, match="does not rise"):
        bench.linearity([0.5, 1.0, 1.5], [3.0, 2.0, 1.0])


def test_labels():
    assert [bench.label(point) for point in (0.5, 0.98, 1.0, 1.01, 1.5)] == ["0p5", "0p98", "1p0", "1p01", "1p5"]


# refused input

def test_point_without_frequency_fails(tmp_path):
    text = "\n".join(line for line in log_text(straight()).splitlines() if not line.startswith("f_0p7_mhz"))
    refused(run_post(tmp_path, text), "f_0p7_mhz")
    refused(run_post(tmp_path, text), "0.7 I_ref")


@pytest.mark.parametrize("line", ["f_1p0_mhz = 4.0.1", "f_1p0_mhz = nan", "f_1p0_mhz ="])
def test_garbled_figure_fails(tmp_path, line):
    text = log_text(straight()).replace(f"f_1p0_mhz = {4.0:.10e}", line)
    assert line in text
    refused(run_post(tmp_path, text), "not 'name = number'")


@pytest.mark.parametrize("value", ["0", "-4.0"])
def test_frequency_not_positive_fails(tmp_path, value):
    text = log_text(straight()).replace(f"f_1p0_mhz = {4.0:.10e}", f"f_1p0_mhz = {value}")
    refused(run_post(tmp_path, text), "is not a frequency")


def test_log_without_reference_current_fails(tmp_path):
    text = "\n".join(line for line in log_text(straight()).splitlines() if not line.startswith("bench_iref_ua"))
    refused(run_post(tmp_path, text), "bench_iref_ua")


def test_missing_log_fails(tmp_path):
    refused(run_post(tmp_path, log=tmp_path / "run.log"), "run.log")


def test_supply_unset_fails(tmp_path):
    refused(run_post(tmp_path, log_text(straight()), vdd=None), "SIGNOFF_VDD")


def test_supply_garbled_fails(tmp_path):
    refused(run_post(tmp_path, log_text(straight()), vdd="3.3V"), "SIGNOFF_VDD")


def test_post_script_on_a_bench_log():
    done = run_post(None, log=CASES / "sizing_ss_wcs.log", vdd="2.7")
    figures = printed(done)
    # the linearity rests on the log alone, the model's error on today's schematic as well
    assert figures["linearity_pct_span"] == pytest.approx(0.3053, abs=1e-4)
    assert figures["residual_1p5_pct_span"] == pytest.approx(-0.3053, abs=1e-4)
    assert figures["frequency_error_pct"] >= 0


# hand model at today's schematic

def hand_sizes():
    devices = {device.name: device for device in schematic.read(RING).flatten("ring")}
    return devices["X1.MP"], devices["X1.MN"], devices["C1"], devices["R1"], devices["X2.MP"], devices["X2.MN"]


def gate(device, oxide, overlap):
    return sizing.EPSILON_OX / oxide * 1e-12 * device.w * (device.l + 2 * overlap * 1e6)


def rppd_end(resistor):
    length = resistor.l + sizing.RPPD_HEAD_UM
    return sizing.RPPD_F_PER_UM2 * 0.5 * length * resistor.w + sizing.RPPD_F_PER_UM * (length + resistor.w)


def hand_node(pmos, nmos, mim, resistor, next_p, next_n):
    # MIM 1.5 fF/um2 x 2 x 2 + 40 aF/um x 8 = 6.32 fF; drains 0.48 fF/um x (16.5 + 7.5) um = 11.52 fF;
    # each rppd end 90 aF/um2 x 0.5 x 100.86 x 0.5 + 25 aF/um x 101.36 = 4.803 fF;
    # gates 4.972 fF/um2 x 16.5 x 0.4714 + 4.650 fF/um2 x 7.5 x 0.5577 = 38.674 + 19.452 = 58.126 fF;
    # node 6.32 + 11.52 + 2 x 4.803 + 58.126 = 85.573 fF
    return (
        sizing.MIM_F_PER_UM2 * mim.w * mim.l + sizing.MIM_F_PER_UM * 2 * (mim.w + mim.l)
        + sizing.DEVICE_F_PER_UM * (pmos.w + nmos.w)
        + 2 * rppd_end(resistor)
        + gate(next_p, 6.945e-9, 1.071e-8) + gate(next_n, 7.4256e-9, 5.3866e-8)
    )


def test_node_capacitance_by_hand(ring):
    # in fF, because pytest.approx would pass anything within 1e-12 of a value in F
    capacitance = hand_node(*hand_sizes()) * 1e15
    assert capacitance == pytest.approx(85.573, rel=1e-4)
    assert ring.node_capacitance(0) * 1e15 == pytest.approx(capacitance, rel=1e-3)


def test_frequency_by_hand(ring):
    # stage currents by W/L: p 8 uA x (6/6) x (12/12) = 8 uA, n 8 uA x 5.5/6 = 7.333 uA;
    # rppd 260 x 100 / 0.506 + 2 x 35 / 0.5 = 51523 Ohm, far end 58.126 + 4.803 = 62.930 fF, lag 3.242 ns;
    # node 85.573 fF: rise 85.573 fF x 1.93 V / 8 uA = 20.644 ns, fall x 2.28 V / 7.333 uA = 26.606 ns;
    # 5 x (20.644 + 26.606 + 2 x 3.242) ns = 268.67 ns, 3.7220 MHz
    pmos, nmos, mim, resistor, next_p, next_n = hand_sizes()
    devices = {device.name: device for device in schematic.read(RING).flatten("ring")}
    ratio = lambda device: device.w / device.l  # noqa: E731
    p_current = IREF * ratio(devices["MNM"]) / ratio(devices["MND"]) * ratio(devices["X1.MPS"]) / ratio(devices["MPD"])
    n_current = IREF * ratio(devices["X1.MNS"]) / ratio(devices["MND"])
    resistance = sizing.RPPD_OHM_PER_SQUARE * resistor.l / (resistor.w + 0.006) + 2 * sizing.RPPD_HEAD_OHM_UM / resistor.w
    lag = resistance * (gate(next_p, 6.945e-9, 1.071e-8) + gate(next_n, 7.4256e-9, 5.3866e-8) + rppd_end(resistor))
    node = ring.node_capacitance(0)
    period = 5 * (node * (3.3 - 1.37) / p_current + node * (3.3 - 1.02) / n_current + 2 * lag)
    assert p_current * 1e6 == pytest.approx(8.0, rel=1e-9)
    assert n_current * 1e6 == pytest.approx(7.3333, rel=1e-4)
    assert node * 1e15 == pytest.approx(85.573, rel=1e-4)
    assert lag * 1e9 == pytest.approx(3.2423, rel=1e-4)
    assert period * 1e9 == pytest.approx(268.67, rel=1e-4)
    assert ring.frequency(IREF, 3.3) / 1e6 == pytest.approx(1e-6 / period, rel=1e-9)


# the benches on an ideal ring

# N1 is a cosine from 0 V whose frequency is gain x the current into ICTL, so ten periods are exact
STAND_IN = """\
.subckt ring VDD VSS ICTL VBP N1 N2 N3 N4 N5
vsense ICTL sense 0
rsense sense VSS 50k
rbias VDD VBP 50k
bn1 swing VSS V = v(VDD)/2*(1 - cos(2*pi*({phase})))
rn1 swing N1 1k
.ends
"""


def run_deck(tmp_path, bench_name, gain, phase="{gain}*i(vsense)*time"):
    needs("ngspice")
    netlist = ROOT / "build" / "benches" / f"{bench_name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    # the netlist's own ring and stage give way to the stand-in, as signoff puts its cells in their place
    text = re.sub(r"^\.subckt .*?^\.ends\s*$", "", netlist.read_text(), flags=re.M | re.S | re.I)
    deck = tmp_path / f"{bench_name}.sp"
    deck.write_text(f"* {bench_name} bench on an ideal ring\n.param vdd=3.3\n" + STAND_IN.format(phase=phase.format(gain=gain)) + text)
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_sizing_deck_counts_ten_periods(tmp_path):
    log = run_deck(tmp_path, "sizing", "0.5e12")
    frequencies, iref = bench.read_frequencies(bench.benchlog.read_figures(log, ("f_", "bench_")))
    assert iref * 1e6 == pytest.approx(8.0)
    for point in bench.POINTS:
        assert frequencies[point] == pytest.approx(4e6 * point, rel=1e-4), point


# the stand-in starts 2.5 % fast and its error shrinks by 0.4 a period, about as the extracted ring's does;
# counted from the 2nd rise over 4 periods it reads 0.22 % high, from the 8th below 0.01 %
def test_sizing_deck_counts_after_the_start_settles(tmp_path):
    settling = "{gain}*i(vsense)*time + 0.025*1.1*(1 - exp(-{gain}*i(vsense)*time/1.1))"
    log = run_deck(tmp_path, "sizing", "0.5e12", settling)
    frequencies, _ = bench.read_frequencies(bench.benchlog.read_figures(log, ("f_", "bench_")))
    for point in bench.POINTS:
        assert frequencies[point] == pytest.approx(4e6 * point, rel=1e-4), point


# each window is the last period scaled by the currents' ratio; with f = 4 MHz x (point - 0.15) that
# is 7 % short from 0.6 to 0.5 I_ref (the extracted ring's is below 1 %), and the 12th rise, at 11.25
# periods, must still come before the stop at 13 x 0.933 = 12.13 periods
def test_sizing_deck_on_a_ring_off_its_estimate(tmp_path):
    log = run_deck(tmp_path, "sizing", "0.5e12", "{gain}*(i(vsense) - 1.2e-6)*time")
    frequencies, _ = bench.read_frequencies(bench.benchlog.read_figures(log, ("f_", "bench_")))
    for point in bench.POINTS:
        assert frequencies[point] == pytest.approx(4e6 * (point - 0.15), rel=1e-4), point


def test_sizing_deck_on_a_ring_that_stops(tmp_path):
    log = run_deck(tmp_path, "sizing", "0")
    assert re.findall(r"^f_\w+_mhz = ", log, re.M) == []
    (tmp_path / "run.log").write_text(log)
    refused(run_post(tmp_path, log=tmp_path / "run.log"), "f_0p5_mhz")


def test_ring_mismatch_deck(tmp_path):
    figures = dict(re.findall(r"^(frequency_\w+) = (\S+)$", run_deck(tmp_path, "ring_mismatch", "0.5e12"), re.M))
    assert float(figures["frequency_mhz"]) == pytest.approx(4.0, rel=1e-4)
    # 100 ln(4) = 138.629
    assert float(figures["frequency_ln_pct"]) == pytest.approx(138.629, abs=0.01)


# the same start as the sizing case: counted from the 2nd rise the deck read 0.22 % high, from the 6th it
# reads within 0.03 % (0.4 to the 5th power of 2.5 %, spread over the window)
def test_ring_mismatch_deck_counts_after_the_start_settles(tmp_path):
    settling = "{gain}*i(vsense)*time + 0.025*1.1*(1 - exp(-{gain}*i(vsense)*time/1.1))"
    figures = dict(re.findall(r"^(frequency_\w+) = (\S+)$", run_deck(tmp_path, "ring_mismatch", "0.5e12", settling), re.M))
    assert float(figures["frequency_mhz"]) == pytest.approx(4.0, rel=3e-4)


def test_ring_mismatch_deck_on_a_ring_that_stops(tmp_path):
    assert "frequency_mhz = " not in run_deck(tmp_path, "ring_mismatch", "0")


# node charge against the hand model

def test_node_charge_deck(tmp_path, ring):
    needs("ngspice")
    netlists = ROOT / "build" / "netlist"
    figures = node_charge.measure(tmp_path, netlists / "ring.spice", netlists / "stage.spice", os.environ["PDK_ROOT"])
    stage = ring.stages[0]
    outside = ring.node_capacitance(0) - sizing.DEVICE_F_PER_UM * (stage["MP"].w + stage["MN"].w)
    # a factor of 2 either way lands well outside
    assert figures["node_swing_v"] == pytest.approx(3.3, abs=0.05)
    assert 0.75 < figures["node_capacitance_ff"] / (outside * 1e15) < 1.33
    assert math.isclose(figures["node_charge_fc"], figures["node_capacitance_ff"] * figures["node_swing_v"], rel_tol=1e-3)


def test_node_charge_needs_a_first_stage_on_n1():
    ring_text = ".subckt ring VDD VSS ICTL N1 N2 N3 N4 N5\nx1 G5 N9 VBP ICTL VDD VSS stage\n.ends\n"
    with pytest.raises(node_charge.BenchLogError, match="no stage x1"):
        node_charge.probed_ring(ring_text)
    with pytest.raises(node_charge.BenchLogError, match="no .subckt ring"):
        node_charge.probed_ring(ring_text.replace("ring", "rung"))


def test_node_charge_without_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        node_charge.measure(tmp_path, tmp_path / "ring.spice", tmp_path / "stage.spice", str(tmp_path / "nokit"))


def test_transient_fallback_fails(tmp_path):
    text = log_text({point: 4e6 * point for point in bench.POINTS})
    refused(run_post(tmp_path, "Note: Transient op started\n" + text), "transient fallback")
