import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from badtile import schematic
from conftest import CASES, ROOT, needs, printed, refused

sys.path.insert(0, str(ROOT / "benches"))
import benchlog  # noqa: E402
import node_charge  # noqa: E402
import startup  # noqa: E402

BIAS = ROOT / "build" / "netlist" / "bias.spice"
STEP = 5e-9


# start-up post script

def waveform(current, stop=10e-6):
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    return times, [current(time) for time in times]


def rising(end_s, start_s=1e-6, final=8e-6):
    """0 until start_s, a straight rise to final at end_s, then flat; it enters the 5 % band at 95 % of the rise."""
    def current(time):
        if time <= start_s:
            return 0.0
        return final * min((time - start_s) / (end_s - start_s), 1.0)
    return current


def write_run(folder, ramp=None, zero=None, log="bench_ramp_us = 1.0000000000e+00\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    for name, data in (("startup_ramp.txt", ramp), ("startup_zero.txt", zero)):
        if isinstance(data, str):
            (folder / name).write_text(data)
        elif data is not None:
            times, currents = data
            rows = "".join(f" {time:.10e}  {current:.10e} \n" for time, current in zip(times, currents))
            (folder / name).write_text(" time              i(viref)         \n" + rows)
    return folder / "run.log"


def run_post(log):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(log)], capture_output=True, text=True, cwd=ROOT)


def test_settling_waveforms(tmp_path):
    # ramp run: rise from 1 to 3 us enters the band at 1 + 0.95 x 2 = 2.9 us, 1.9 us after the ramp;
    # zero run: rise from 0 to 1 us enters at 0.95 us
    log = write_run(tmp_path, ramp=waveform(rising(3e-6)), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6))
    figures = printed(run_post(log))
    assert figures["time_us"] == pytest.approx(1.9, abs=1e-6)
    assert figures["zero_time_us"] == pytest.approx(0.95, abs=1e-6)


@pytest.mark.parametrize("figure, past", [(3.01, True), (2.99, False)])
def test_settling_around_limit(tmp_path, figure, past):
    end = 1e-6 + figure * 1e-6 / 0.95
    log = write_run(tmp_path, ramp=waveform(rising(end)), zero=waveform(rising(figure * 1e-6 / 0.95, start_s=0.0), stop=6e-6))
    figures = printed(run_post(log))
    assert figures["time_us"] == pytest.approx(figure, abs=1e-4)
    assert figures["zero_time_us"] == pytest.approx(figure, abs=1e-4)
    assert (figures["time_us"] > 3) is past
    assert (figures["zero_time_us"] > 3) is past


def overshoot(peak_s, peak):
    """Straight rise to peak at peak_s, straight fall to 8 uA at peak_s + 1 us, flat after."""
    def current(time):
        if time <= peak_s:
            return peak * time / peak_s
        return peak + (8e-6 - peak) * min((time - peak_s) / 1e-6, 1.0)
    return current


def test_settling_from_above(tmp_path):
    # 10 uA at 1 us down to 8 uA at 2 us passes 8.4 uA at 1 + 0.8 = 1.8 us
    log = write_run(tmp_path, ramp=waveform(overshoot(1e-6, 10e-6)), zero=waveform(overshoot(0.5e-6, 10e-6), stop=6e-6))
    figures = printed(run_post(log))
    assert figures["time_us"] == pytest.approx(0.8, abs=1e-6)
    assert figures["zero_time_us"] == pytest.approx(1.3, abs=1e-6)


def dips(deep_at, shallow_at):
    """Settled at 8 uA from 0.5 us, with triangular dips 0.2 us wide, 1.6 uA deep at deep_at and 0.3 uA at shallow_at."""
    def current(time):
        if time < 0.5e-6:
            return 8e-6 * time / 0.5e-6
        return (8e-6 - 1.6e-6 * max(0.0, 1 - abs(time - deep_at) / 0.1e-6)
                - 0.3e-6 * max(0.0, 1 - abs(time - shallow_at) / 0.1e-6))
    return current


@pytest.mark.parametrize("deep_at, shallow_at", [(1.0e-6, 3.0e-6), (3.0e-6, 1.0e-6)])
def test_last_exit_counts_in_both_orders(tmp_path, deep_at, shallow_at):
    # only the deep dip leaves the band, and it is back within 0.4 uA 0.075 us after its centre,
    # whether it comes before or after the shallow one
    current = dips(deep_at, shallow_at)
    ramp = waveform(lambda time: current(time - 1e-6) if time > 1e-6 else 0.0)
    log = write_run(tmp_path, ramp=ramp, zero=waveform(current, stop=6e-6))
    figures = printed(run_post(log))
    assert figures["time_us"] == pytest.approx(deep_at * 1e6 + 0.075, abs=1e-6)
    assert figures["zero_time_us"] == pytest.approx(deep_at * 1e6 + 0.075, abs=1e-6)


def test_settled_before_ramp_end_reads_zero(tmp_path):
    log = write_run(tmp_path, ramp=waveform(rising(0.8e-6, start_s=0.0)), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6))
    assert printed(run_post(log))["time_us"] == 0


def test_ringing_never_settles(tmp_path):
    ringing = waveform(lambda time: 8e-6 * (1 + 0.2 * math.sin(2 * math.pi * 1e6 * time)) if time > 1e-6 else 0.0)
    log = write_run(tmp_path, ramp=ringing, zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6))
    refused(run_post(log), "ramp run", "does not settle")


def test_late_rise_never_settles(tmp_path):
    # still rising 1 us before the end of the window
    log = write_run(tmp_path, ramp=waveform(rising(1e-6, start_s=0.0)), zero=waveform(rising(5e-6, start_s=0.0), stop=6e-6))
    refused(run_post(log), "zero run", "does not settle")


def test_bias_that_never_starts(tmp_path):
    log = write_run(tmp_path, ramp=waveform(lambda time: 2e-11), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6))
    refused(run_post(log), "ramp run", "has not started")


def test_missing_waveform_fails(tmp_path):
    log = write_run(tmp_path, ramp=waveform(rising(3e-6)))
    refused(run_post(log), "startup_zero.txt")


def test_missing_log_fails(tmp_path):
    log = write_run(tmp_path, ramp=waveform(rising(3e-6)), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6), log=None)
    refused(run_post(log), "run.log")


def test_log_without_ramp_fails(tmp_path):
    log = write_run(tmp_path, ramp=waveform(rising(3e-6)), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6), log="iref = 1\n")
    refused(run_post(log), "bench_ramp_us")


GOOD = " time i(viref)\n 0 0\n 1e-6 8e-6\n 4e-6 8e-6\n"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(" 1e-6 8e-6", " 1e-6 8e-6x"), "line 3"),
    (GOOD.replace(" 1e-6 8e-6", " 1e-6"), "line 3"),
    (GOOD.replace(" 1e-6 8e-6", " 1e-6 8e-6 9e-6"), "line 3"),
    (GOOD.replace(" 1e-6 8e-6", " 1e-6 nan"), "line 3"),
    (GOOD.replace(" 4e-6 8e-6", " 1e-6 8e-6"), "time does not rise"),
    (" time i(viref)\n 0 0\n", "too few"),
    ("", "too few"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    log = write_run(tmp_path, ramp=text, zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6))
    refused(run_post(log), message, "startup_ramp.txt")


# deck arithmetic on a stand-in bias

STAND_IN = """\
.subckt bias VDD VSS IREF ISENSE IVTOI IEXC
iref VDD IREF 8u
isense VDD ISENSE {sense}
ivtoi VDD IVTOI 4u
iexc VDD IEXC 4u
iown VDD VSS 12u
isb VDD SB 50n
XRS SB VSS VSS rppd w=0.5e-6 l=40e-6 m=1 b=0
.ends
"""


def run_deck(tmp_path, bench_name, resistor="res_typ", sense="8u"):
    needs("ngspice")
    netlist = ROOT / "build" / "benches" / f"{bench_name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    models = Path(os.environ["PDK_ROOT"]) / node_charge.KIT / "libs.tech" / "ngspice" / "models"
    libraries = [(name, resistor if name == "cornerRES.lib" else section) for name, section in node_charge.LIBRARIES]
    text = re.sub(r"^\.subckt .*?^\.ends\s*$", "", netlist.read_text(), flags=re.M | re.S | re.I)
    # the stand-in has none of the bias's inner nets, which the start values name
    text, count = re.subn(r"(?m)^\.include \$ROOT/xschem/benches/bias_nodeset\.spice$", "", text)
    assert count == (bench_name != "bias_startup")
    lines = [f"* {bench_name} bench on a stand-in bias", *(f".lib {models / name} {section}" for name, section in libraries)]
    deck = tmp_path / f"{bench_name}.sp"
    deck.write_text("\n".join(lines) + "\n.param vdd=3.3\n" + STAND_IN.format(sense=sense) + text)
    (tmp_path / ".spiceinit").write_text(node_charge.spiceinit(os.environ["PDK_ROOT"]))
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return benchlog.read_figures(done.stdout, ("iref", "isense", "ivtoi", "iexc", "idd", "leftover", "sense"))


@pytest.mark.parametrize("resistor", ["res_typ", "res_bcs", "res_wcs"])
def test_bias_deck_on_a_stand_in(tmp_path, resistor):
    figures = run_deck(tmp_path, "bias", resistor)
    # 50 nA into RS against 1 uA into the same rppd: 1000 x 50 nA R / 1 uA R = 50 nA at any sheet resistance
    assert figures["leftover_na"] == pytest.approx(50.0, rel=2e-3)
    assert figures["iref_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["isense_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["ivtoi_ua"] == pytest.approx(4.0, rel=1e-6)
    assert figures["iexc_ua"] == pytest.approx(4.0, rel=1e-6)
    # own current 12 uA plus the 50 nA of the start-up branch
    assert figures["idd_ua"] == pytest.approx(12.05, rel=1e-6)


@pytest.mark.parametrize("sense, percent", [("8.08u", 1.0), ("7.92u", -1.0)])
def test_mismatch_deck_on_a_stand_in(tmp_path, sense, percent):
    figures = run_deck(tmp_path, "bias_mismatch", sense=sense)
    assert figures["sense_vs_ref_pct"] == pytest.approx(percent, abs=1e-6)


def test_leftover_from_the_typical_log():
    # 1000 x 0.96857 mV / 20.4525 mV = 47.357 nA
    figures = benchlog.read_figures((CASES / "bias_typical.log").read_text(), ("leftover_",))
    assert figures["leftover_sb_v"] == pytest.approx(0.96857e-3, rel=1e-5)
    assert figures["leftover_ref_v"] == pytest.approx(20.4525e-3, rel=1e-5)
    assert figures["leftover_na"] == pytest.approx(47.357, rel=1e-4)
    assert figures["leftover_na"] == pytest.approx(1000 * figures["leftover_sb_v"] / figures["leftover_ref_v"], rel=1e-9)


# reference current against the hand model

OHM_PER_SQUARE = 260
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def devices():
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing; run make first")
    return {device.name: device for device in schematic.read(BIAS).flatten("bias")}


def hand_iref(slope, gate_source):
    """2 x (I_P + 0.8 I_C) from the schematic's sizes, for a slope factor n and a V_GS of MC1."""
    parts = devices()
    ratio = parts["MN2"].w / parts["MN1"].w
    ptat_ohm = OHM_PER_SQUARE * parts["RP"].l / parts["RP"].w
    ctat_ohm = sum(OHM_PER_SQUARE * parts[f"RC{index}"].l / parts[f"RC{index}"].w for index in range(1, 7))
    ptat = slope * THERMAL_VOLTAGE * math.log(ratio) / ptat_ohm
    ctat = gate_source / ctat_ohm
    summed = ptat * parts["MSP"].w / parts["MN1"].w + ctat * parts["MSC"].w / parts["MC1"].w
    return summed * parts["MO"].w / parts["MR"].w


def test_hand_model_sizes():
    # K = 160/20 = 8; R_P = 260 x 75.5 / 0.5 = 39260 Ohm; R_C = 6 x 260 x 91.7 / 0.5 = 286104 Ohm;
    # U_T = 25.865 mV; n = 1.4: I_P = 1.4 x 25.865 mV x ln 8 / 39260 = 1.9179 uA;
    # V_GS = 0.725 V: I_C = 0.725 / 286104 = 2.5340 uA; I_ref = 2 x (1.9179 + 0.8 x 2.5340) = 7.8904 uA;
    # n = 1.3, 0.65 V: 2 x (1.7809 + 0.8 x 2.2719) = 7.1969 uA; n = 1.5, 0.8 V: 2 x (2.0549 + 0.8 x 2.7962) = 8.5838 uA
    assert hand_iref(1.4, 0.725) * 1e6 == pytest.approx(7.8904, rel=1e-4)
    assert hand_iref(1.3, 0.65) * 1e6 == pytest.approx(7.1969, rel=1e-4)
    assert hand_iref(1.5, 0.8) * 1e6 == pytest.approx(8.5838, rel=1e-4)


def test_typical_iref_against_hand_model():
    # the hand range is 7.20 to 8.58 uA around 7.97 uA, so a bench off by a factor of 2 lands outside
    iref = benchlog.read_figures((CASES / "bias_typical.log").read_text(), ("iref",))["iref_ua"] * 1e-6
    assert "3.3 v, 27 c" in (CASES / "bias_typical.log").read_text()
    assert hand_iref(1.3, 0.65) < iref < hand_iref(1.5, 0.8)


def test_typical_iref_rises_with_temperature():
    cold = (CASES / "bias_typical_cold.log").read_text()
    hot = (CASES / "bias_typical_hot.log").read_text()
    assert "tt, 3.3 v, -40 c" in cold
    assert "tt, 3.3 v, 125 c" in hot
    assert benchlog.read_figures(hot, ("iref",))["iref_ua"] > benchlog.read_figures(cold, ("iref",))["iref_ua"]


# a run whose operating point came from ngspice's transient fallback gives no figure

def test_transient_fallback_fails(tmp_path):
    log = write_run(tmp_path, ramp=waveform(rising(3e-6)), zero=waveform(rising(1e-6, start_s=0.0), stop=6e-6),
                    log="Note: Transient op started\nNote: Transient op finished successfully\nbench_ramp_us = 1.0\n")
    refused(run_post(log), "transient fallback")
