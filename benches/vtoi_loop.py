"""Phase margin of the V-to-I's two OTA loops by Tian's method, and its saturation margins, on the schematic netlist.

python3 benches/vtoi_loop.py [DIR] works in DIR, by default $SIGNOFF_DIR, at the corner of $SIGNOFF_HEADER.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402

NETLISTS = ROOT / "build" / "netlist"
BENCH = ROOT / "build" / "benches" / "vtoi.spice"
NODESETS = ROOT / "xschem" / "benches"
PORTS = "VDD VSS VINP VINN IVTOI IOUT"
INPUTS = (-0.25, 0.0, 0.25)
# the loop is broken between each end of R_V and the gate of the OTA's input device that senses it
LOOPS = ((1, "RA", "MI1B"), (2, "RB", "MI2B"))
SKIPPED = ("MCM",)
SWEEP = "dec 20 10 1e9"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise BenchLogError(f"no .subckt {name}")
    return match.group(0)


def probed(vtoi):
    """The vtoi subcircuit as vtoi_probe, each sensing gate on a net of its own, brought out with its R_V end."""
    lines = vtoi.splitlines()
    header = lines[0].split()
    if " ".join(header[2:]).upper() != PORTS:
        raise BenchLogError(f"the vtoi schematic has ports {' '.join(header[2:])}, not {PORTS}")
    extra = []
    for _, end, device in LOOPS:
        gate = f"{end}_GATE"
        found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == f"X{device}"]
        if len(found) != 1:
            raise BenchLogError(f"the vtoi schematic has {len(found)} devices X{device}")
        words = lines[found[0]].split()
        if words[2].upper() != end:
            raise BenchLogError(f"the gate of X{device} is on {words[2]}, not on {end}")
        words[2] = gate
        lines[found[0]] = " ".join(words)
        extra += [end, gate]
    lines[0] = " ".join([".subckt", "vtoi_probe", *header[2:], *extra])
    return "\n".join(lines)


def transistors(vtoi):
    """{device name: model} of the vtoi subcircuit's transistors, less the gate capacitor."""
    found = {}
    for line in vtoi.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() in ("sg13_hv_nmos", "sg13_hv_pmos"):
            if words[0][1:].upper() not in SKIPPED:
                found[words[0][1:].lower()] = words[5].lower()
    if not found:
        raise BenchLogError("the vtoi schematic has no transistors")
    return found


def bench_circuit(text):
    """The top-level lines of the vtoi bench, with the V-to-I as vtoi_probe and each loop's probe sources."""
    match = re.search(r"^\*\*\.subckt vtoi\s*$(.*?)^\*\*\*\* begin user architecture code", text, re.M | re.S)
    if not match:
        raise BenchLogError(f"{BENCH} has no top level between '**.subckt vtoi' and its code block")
    lines = [line for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]
    instance = [index for index, line in enumerate(lines) if re.match(r"(?i)^xdut\s.*\svtoi$", line)]
    if len(instance) != 1:
        raise BenchLogError(f"{BENCH} has {len(instance)} instances xdut of vtoi")
    if not any(re.match(r"(?i)^vdiff\s", line) for line in lines):
        raise BenchLogError(f"{BENCH} has no source vdiff")
    words = lines[instance[0]].split()
    extra = []
    for number, end, _ in LOOPS:
        node = end.lower()
        extra += [node, f"{node}_gate"]
        lines += [f"vprb{number} {node} {node}_gate dc 0 ac 0", f"iprb{number} 0 {node} dc 0 ac 0"]
    lines[instance[0]] = " ".join([*words[:-1], *extra, "vtoi_probe"])
    return "\n".join(lines)


def tian_runs(source, current, node, stem):
    """Control lines of Tian's two AC runs at one break: the probe source, then the injected current."""
    lines = []
    for run, (voltage_ac, current_ac) in enumerate(((1, 0), (0, 1)), 1):
        lines += [f"alter @{source}[acmag] = {voltage_ac}", f"alter @{current}[acmag] = {current_ac}",
                  f"ac {SWEEP}", f"wrdata {stem}_{run}.txt v({node}) i({source})"]
    return lines + [f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 0"]


def case_stem(input_v, number):
    millivolts = round(input_v * 1000)
    return f"loop_{'m' if millivolts < 0 else 'p' if millivolts > 0 else ''}{abs(millivolts)}mv_{number}"


def control(devices):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for input_v in INPUTS:
        runs = []
        for number, end, _ in LOOPS:
            runs += tian_runs(f"vprb{number}", f"iprb{number}", end.lower(), case_stem(input_v, number))
        # the devices keep the operating point of the first AC run, so no op of its own is needed
        first = next(index for index, line in enumerate(runs) if line.startswith("wrdata")) + 1
        prints = [f"echo operating point at {input_v} V", *(f"print @n.xdut.x{name}.n{model}[vsat]" for name, model in devices.items())]
        lines += [f"alter @vdiff[dc] = {input_v}", *runs[:first], *prints, *runs[first:]]
    return "\n".join(lines + [".endc"])


def deck(header, vtoi, bias, circuit):
    return "\n".join([
        "* V-to-I loop gain and saturation margins on the schematic, written by python3 benches/vtoi_loop.py",
        "* the header's cm, where a row sets one, comes after this default",
        ".param cm=0",
        f".include {header}",
        "* start values of the bias; the V-to-I's own would name its R_V ends, which the probes bring out",
        f".include {NODESETS / 'bias_nodeset.spice'}",
        bias,
        probed(vtoi),
        circuit,
        control(transistors(vtoi)),
        ".end",
        "",
    ])


def read_ac(path):
    """(frequencies, v(node), i(probe)) from a wrdata file of two complex vectors."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchLogError(f"{path} holds {max(len(lines) - 1, 0)} frequencies, too few for a loop gain")
    frequencies, voltages, currents = [], [], []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise BenchLogError(f"line {number} of {path} is not a frequency and two complex values: {line.strip()!r}")
        if frequencies and not values[0] > frequencies[-1]:
            raise BenchLogError(f"the frequency does not rise at line {number} of {path}")
        frequencies.append(values[0])
        voltages.append(complex(values[1], values[2]))
        currents.append(complex(values[3], values[4]))
    return frequencies, voltages, currents


def loop_gain(first, second):
    """Tian's T from run 1 (probe source) and run 2 (injected current), each (v(node), i(probe)) at one frequency."""
    voltage_1, current_1 = first
    voltage_2, current_2 = second
    return -1 / (1 - 1 / (2 * (current_1 * voltage_2 - voltage_1 * current_2) + voltage_1 + current_2))


def loop_gains(run_1, run_2):
    frequencies, voltages_1, currents_1 = run_1
    frequencies_2, voltages_2, currents_2 = run_2
    if len(frequencies) != len(frequencies_2) or any(abs(one - two) > 1e-9 * one for one, two in zip(frequencies, frequencies_2)):
        raise BenchLogError("the two runs were not made at the same frequencies")
    return frequencies, [loop_gain(pair_1, pair_2) for pair_1, pair_2 in zip(zip(voltages_1, currents_1), zip(voltages_2, currents_2))]


def phase_margin(frequencies, gains):
    """(least phase margin in degrees, its crossing frequency) over every downward crossing of |T| = 1."""
    if len(frequencies) < 2:
        raise BenchLogError("a loop gain at fewer than two frequencies has no crossing")
    if not abs(gains[0]) > 1:
        raise BenchLogError(f"|T| is {abs(gains[0]):.4g} at {frequencies[0]:.4g} Hz, the lowest frequency, so the loop has no gain to cross")
    phases = [math.degrees(cmath.phase(gains[0]))]
    if abs(phases[0]) > 90:
        raise BenchLogError(f"T has a phase of {phases[0]:.1f} deg at {frequencies[0]:.4g} Hz, so the loop's feedback is positive")
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    crossings = []
    for index in range(len(gains) - 1):
        above, below = abs(gains[index]), abs(gains[index + 1])
        if above >= 1 > below:
            share = math.log(above) / (math.log(above) - math.log(below))
            frequency = math.exp(math.log(frequencies[index]) + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index])))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise BenchLogError(f"|T| stays above 1 up to {frequencies[-1]:.4g} Hz, so there is no crossing")
    return min(crossings)


def saturation_margins(text, devices):
    """{device: vds - vdsat in V} from the printed [vsat] of each device, for each operating point in order."""
    margins = []
    for block in re.split(r"(?m)^operating point at ", text)[1:]:
        found = {}
        for name in devices:
            match = re.search(rf"(?mi)^@n\.xdut\.x{name}\.n\w+\[vsat\]\s*=\s*(\S+)\s*$", block)
            if not match:
                raise BenchLogError(f"ngspice printed no vsat for {name}")
            found[name] = float(match.group(1))
            if not math.isfinite(found[name]):
                raise BenchLogError(f"the vsat of {name} is {match.group(1)}")
        margins.append(found)
    if len(margins) != len(INPUTS):
        raise BenchLogError(f"the log holds {len(margins)} operating points, not {len(INPUTS)}")
    return margins


def least_saturation(margins):
    """(margin in V, device, input in V) of the least vds - vdsat over every operating point."""
    return min((margin, name, input_v) for input_v, found in zip(INPUTS, margins) for name, margin in found.items())


def measure(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchLogError(f"{name} is not set")
    # the extracted netlist cannot be opened at a gate, so it is read only to check that it holds this cell
    signed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not re.search(rf"(?mi)^\.subckt vtoi {PORTS}\s*$", signed):
        raise BenchLogError(f"{os.environ['SIGNOFF_NETLIST']} holds no .subckt vtoi {PORTS}")
    vtoi = subcircuit((NETLISTS / "vtoi.spice").read_text(), "vtoi")
    bias = subcircuit((NETLISTS / "bias.spice").read_text(), "bias")
    devices = transistors(vtoi)
    folder.mkdir(parents=True, exist_ok=True)
    printed = benchlog.run_deck(folder, "vtoi_loop", deck(os.environ["SIGNOFF_HEADER"], vtoi, bias, bench_circuit(BENCH.read_text())), 600)
    cases = []
    for input_v in INPUTS:
        for number, end, device in LOOPS:
            stem = case_stem(input_v, number)
            frequencies, gains = loop_gains(read_ac(folder / f"{stem}_1.txt"), read_ac(folder / f"{stem}_2.txt"))
            try:
                margin, frequency = phase_margin(frequencies, gains)
            except BenchLogError as error:
                raise BenchLogError(f"loop {number} at {input_v} V: {error}") from None
            cases.append((margin, frequency, f"loop {number} broken at the gate of {device} ({end}), {input_v:+.3f} V"))
    margins = saturation_margins(printed, devices)
    return cases, margins


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cases, margins = measure(folder)
    except (OSError, ValueError, BenchLogError, subprocess.TimeoutExpired) as error:
        return benchlog.fail("vtoi_loop", error)
    for margin, frequency, case in cases:
        print(f"{case}: {margin:.2f} deg at {frequency / 1e3:.4g} kHz", file=sys.stderr)
    least = min(cases)
    print(f"least phase margin: {least[2]}", file=sys.stderr)
    worst = least_saturation(margins)
    print(f"least saturation margin: {worst[1].upper()} at {worst[2]:+.3f} V", file=sys.stderr)
    print(f"crossing_khz = {least[1] / 1e3:.5g}")
    print(f"phase_margin_deg = {least[0]:.3f}")
    print(f"saturation_margin_mv = {worst[0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
