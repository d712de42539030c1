import os
import subprocess
import sys

import pytest

from badtile import sizing
from badtile.starved import sizes
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import stage_delay  # noqa: E402

STAGE_M = sizes(starve_p=(48, 4, 6), invert_p=(16.5, 0.45, 2), invert_n=(7.5, 0.45, 1), starve_n=(22, 4, 4))


def test_hand_model_against_hand_calculation():
    # 65 fF + 0.48 fF/um * 24 um = 76.52 fF; 76.52 fF * (3.3 - 1.37) V / 8 uA and 76.52 fF * (3.3 - 1.02) V / 8 uA
    rise, fall = sizing.stage_delays(STAGE_M, 8e-6, 65e-15, 3.3)
    assert rise == pytest.approx(18.46e-9, rel=0.002)
    assert fall == pytest.approx(21.81e-9, rel=0.002)


def test_ring_frequency_against_hand_calculation():
    # five stages of 18.46 ns and 21.81 ns edges: 1 / (5 * 40.27 ns) = 4.967 MHz
    assert sizing.ring_frequency(18.46e-9, 21.81e-9) == pytest.approx(4.967e6, rel=0.001)
    with pytest.raises(ValueError, match="odd number"):
        sizing.ring_frequency(1e-9, 1e-9, stages=4)


@pytest.mark.parametrize("current, load, vdd, message", [(0, 65e-15, 3.3, "current"), (8e-6, -1e-15, 3.3, "negative"), (8e-6, 65e-15, 1.0, "release level")])
def test_hand_model_refuses_nonsense(current, load, vdd, message):
    with pytest.raises(ValueError, match=message):
        sizing.stage_delays(STAGE_M, current, load, vdd)


def figures_for(rise_ns, fall_ns):
    return {"bench_current_ua": 8.0, "bench_load_ff": 65.0, "stage_m_rise_ns": rise_ns, "stage_m_fall_ns": fall_ns}


def test_case_just_past_limit():
    rise, fall = (value * 1e9 for value in sizing.stage_delays(STAGE_M, 8e-6, 65e-15, 3.3))
    # the model 30.1 % above the simulated rise
    errors = stage_delay.delay_errors(figures_for(rise / 1.301, fall), {"stage_m": STAGE_M}, 3.3)
    assert errors["stage_m"][2] == pytest.approx(30.1, abs=0.01)
    assert errors["stage_m"][2] > 30


def test_worst_edge_in_both_orders():
    rise, fall = (value * 1e9 for value in sizing.stage_delays(STAGE_M, 8e-6, 65e-15, 3.3))
    rise_worse = stage_delay.delay_errors(figures_for(rise / 1.25, fall / 0.9), {"stage_m": STAGE_M}, 3.3)
    fall_worse = stage_delay.delay_errors(figures_for(rise / 0.9, fall / 1.25), {"stage_m": STAGE_M}, 3.3)
    assert rise_worse["stage_m"][2] == pytest.approx(25.0, abs=0.01)
    assert fall_worse["stage_m"][2] == pytest.approx(25.0, abs=0.01)
    assert rise_worse["stage_m"][0] == pytest.approx(25.0, abs=0.01)
    assert fall_worse["stage_m"][1] == pytest.approx(25.0, abs=0.01)


def test_missing_delay_fails():
    figures = figures_for(18.0, 21.0)
    del figures["stage_m_fall_ns"]
    with pytest.raises(stage_delay.BenchLogError, match="no stage_m_fall_ns"):
        stage_delay.delay_errors(figures, {"stage_m": STAGE_M}, 3.3)


def test_garbled_line_fails():
    with pytest.raises(stage_delay.BenchLogError, match="not 'name = number'"):
        stage_delay.read_figures("stage_m_rise_ns = 1.2.3e-9\n")


def test_negative_delay_fails():
    with pytest.raises(stage_delay.BenchLogError, match="is not a delay"):
        stage_delay.delay_errors(figures_for(-18.0, 21.0), {"stage_m": STAGE_M}, 3.3)


def run_post(log, vdd="3.3"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "stage_delay.py"), str(log)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )


def test_post_script_on_a_log():
    done = run_post(CASES / "stage_typical.log")
    assert done.returncode == 0, done.stderr
    worst = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("delay_error_pct")]
    assert len(worst) == 3
    assert all(0 <= value < 30 for value in worst)


def test_post_script_missing_log(tmp_path):
    done = run_post(tmp_path / "run.log")
    assert done.returncode == 1
    assert "delay_error_pct" not in done.stdout


def test_post_script_garbled_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "stage_typical.log").read_text().replace("stage_m_fall_ns = 2.192300e+01", "stage_m_fall_ns = nan"))
    done = run_post(log)
    assert done.returncode == 1
    assert "not 'name = number'" in done.stderr


def test_post_script_without_supply():
    done = run_post(CASES / "stage_typical.log", vdd=None)
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr
