import re
import subprocess

import pytest

from conftest import ROOT, needs

BENCHES = ROOT / "build" / "benches"

# ideal stand-ins: a diode of rd from VDD, each output a current-controlled copy with gain k,
# and where rg is given an output conductance 1/rg that the bench's drain voltage works against
MIRROR = """\
.subckt {name} IN {outs} VDD
vsense VDD a 0
rd a IN {rd}
{copies}
.ends
"""


def copy_lines(outputs):
    lines = []
    for index, (gain, rg) in enumerate(outputs, 1):
        lines.append(f"f{index} VDD OUT{index} vsense {gain}")
        if rg:
            lines.append(f"rg{index} VDD OUT{index} {rg}")
    return "\n".join(lines)


def mirror_stand_in(name, rd, outputs):
    outs = " ".join(f"OUT{i}" for i in range(1, len(outputs) + 1))
    return MIRROR.format(name=name, outs=outs, rd=rd, copies=copy_lines(outputs))


# an ideal pair: each side takes half the tail plus gm/2 of the input difference less the offset
PAIR = """\
.subckt {name} INP INN DP DN S VSS
bp DP S I=8u + 50u*(v(INP) - v(INN) - ({vos}))
bn DN S I=8u - 50u*(v(INP) - v(INN) - ({vos}))
rs S VSS 1G
.ends
"""


def run_bench(tmp_path, bench, stand_ins):
    needs("ngspice")
    netlist = BENCHES / f"{bench}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"* {bench} bench on ideal stand-ins\n" + stand_ins + netlist.read_text())
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def values(log, name):
    return [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)]


def test_mirror_ratio_error_from_output_conductance(tmp_path):
    # rd 50.2 kOhm puts IN 0.4016 V below VDD at 8 uA; 10 MOhm of output conductance across it adds
    # 40.16 nA, which is 0.502 % of 8 uA: just past the 0.5 % limit
    stand_ins = (
        mirror_stand_in("mirror_1x1", "50.2k", [(1, "10Meg"), (1, None)])
        + mirror_stand_in("mirror_1x2", "50k", [(2, None)])
        + mirror_stand_in("mirror_1x4", "50k", [(4.01, None)])
    )
    errors = values(run_bench(tmp_path, "mirror", stand_ins), "ratio_error_pct")
    assert errors == pytest.approx([0.502, 0.0, 0.0, 0.25], abs=1e-6)


def test_mirror_each_output_in_both_orders(tmp_path):
    stand_ins = (
        mirror_stand_in("mirror_1x1", "50k", [(1.004, None), (0.994, None)])
        + mirror_stand_in("mirror_1x2", "50k", [(2, None)])
        + mirror_stand_in("mirror_1x4", "50k", [(4, None)])
    )
    first = values(run_bench(tmp_path, "mirror", stand_ins), "ratio_error_pct")
    swapped = stand_ins.replace("vsense 1.004", "vsense X").replace("vsense 0.994", "vsense 1.004").replace("vsense X", "vsense 0.994")
    second = values(run_bench(tmp_path, "mirror", swapped), "ratio_error_pct")
    assert first[:2] == pytest.approx([0.4, 0.6], abs=1e-6)
    assert second[:2] == pytest.approx([0.6, 0.4], abs=1e-6)
    assert max(first) == max(second) == pytest.approx(0.6, abs=1e-6)


def test_pair_offset_in_both_signs(tmp_path):
    stand_ins = (
        PAIR.format(name="pair_s", vos="501u") + PAIR.format(name="pair_m", vos="-501u") + PAIR.format(name="pair_l", vos="0")
    )
    log = run_bench(tmp_path, "pair", stand_ins)
    assert values(log, "offset_uv") == pytest.approx([501, 501, 0], abs=0.1)
    assert values(log, "pair_s_signed_offset_uv") == pytest.approx([501], abs=0.1)
    assert values(log, "pair_m_signed_offset_uv") == pytest.approx([-501], abs=0.1)
