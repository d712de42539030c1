import math
import re
import subprocess

import pytest

from conftest import ROOT, needs

BENCHES = ROOT / "build" / "benches"
PERCENTS = (50, 100, 150)

# ideal stand-ins: a diode of rd from VDD, each output a current-controlled copy with gain k,
# and where rg is given an output conductance 1/rg from VDD that the bench's drain voltage works against
MIRROR = """\
.subckt {name} IN {outs} VDD
vsense VDD a 0
rd a IN {rd}
{copies}
.ends
"""

# the kit's nmos diode as 125 kOhm, so each output sits at 1.0 V per 8 uA that one diode carries
DIODE = """\
.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
rdiode D S 125k
.ends
"""


def copy_lines(outputs):
    lines = []
    for index, (gain, rg) in enumerate(outputs, 1):
        if gain is not None:
            lines.append(f"f{index} VDD OUT{index} vsense {gain}")
        if rg:
            lines.append(f"rg{index} VDD OUT{index} {rg}")
    return "\n".join(lines)


def mirror_stand_in(name, rd, outputs):
    outs = " ".join(f"OUT{i}" for i in range(1, len(outputs) + 1))
    return MIRROR.format(name=name, outs=outs, rd=rd, copies=copy_lines(outputs))


def mirrors(one_to_one, one_to_two=((2, None),), one_to_four=((4, None),)):
    return (
        DIODE
        + mirror_stand_in("mirror_1x1", "50k", one_to_one)
        + mirror_stand_in("mirror_1x2", "50k", one_to_two)
        + mirror_stand_in("mirror_1x4", "50k", one_to_four)
    )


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


def printed(log, name, count=1):
    # ngspice exits 0 when a control line fails, so every figure is counted
    found = values(log, name)
    assert len(found) == count, f"{name} printed {len(found)} times, expected {count}"
    assert all(math.isfinite(value) for value in found), f"{name} is not finite: {found}"
    return found


def mirror_figures(log):
    figures = {"ratio_error_pct": printed(log, "ratio_error_pct", 12)}
    for percent in PERCENTS:
        for output in ("1x1_out1", "1x1_out2", "1x2_out1", "1x4_out1"):
            for kind in ("v", "vs_in_pct"):
                name = f"mirror_{output}_{kind}_{percent}"
                figures[name] = printed(log, name)[0]
        name = f"mirror_1x1_out1_vs_out2_pct_{percent}"
        figures[name] = printed(log, name)[0]
    return figures


def test_mirror_ratio_error_from_output_conductance(tmp_path):
    # at 4 uA OUT1 sits at 125k (4 uA + x), and x = (3.3 V - 0.5 V) / (139 MOhm + 125 kOhm) = 20.126 nA,
    # 0.5031 % of 4 uA: just past the 0.5 % limit; at 8 uA and 12 uA the same works out to 0.2066 % and 0.1078 %
    log = run_bench(tmp_path, "mirror", mirrors([(1, "139Meg"), (1, None)], one_to_four=[(4.01, None)]))
    figures = mirror_figures(log)
    assert figures["ratio_error_pct"] == pytest.approx(
        [0.50315, 0, 0, 0.25, 0.20665, 0, 0, 0.25, 0.10782, 0, 0, 0.25], abs=1e-5
    )
    assert max(figures["ratio_error_pct"]) > 0.5
    assert figures["mirror_1x1_out1_v_50"] == pytest.approx(0.50252, abs=1e-5)
    assert figures["mirror_1x1_out1_vs_out2_pct_50"] == pytest.approx(0.50315, abs=1e-5)


def test_mirror_each_output_in_both_orders(tmp_path):
    first = mirror_figures(run_bench(tmp_path, "mirror", mirrors([(1.004, None), (0.994, None)])))
    second = mirror_figures(run_bench(tmp_path, "mirror", mirrors([(0.994, None), (1.004, None)])))
    assert first["ratio_error_pct"] == pytest.approx([0.4, 0.6, 0, 0] * 3, abs=1e-6)
    assert second["ratio_error_pct"] == pytest.approx([0.6, 0.4, 0, 0] * 3, abs=1e-6)
    assert max(first["ratio_error_pct"]) == max(second["ratio_error_pct"]) == pytest.approx(0.6, abs=1e-6)
    assert first["mirror_1x1_out1_vs_in_pct_100"] == pytest.approx(0.4, abs=1e-6)
    assert second["mirror_1x1_out2_vs_in_pct_100"] == pytest.approx(0.4, abs=1e-6)
    assert first["mirror_1x1_out2_vs_in_pct_100"] == pytest.approx(-0.6, abs=1e-6)


def test_mirror_outputs_held_by_diodes_of_their_own_current(tmp_path):
    # one 125 kOhm stand-in per 8 uA of output current puts every output at 125k x the input current
    figures = mirror_figures(run_bench(tmp_path, "mirror", mirrors([(1, None), (1, None)])))
    for percent in PERCENTS:
        for output in ("1x1_out1", "1x1_out2", "1x2_out1", "1x4_out1"):
            assert figures[f"mirror_{output}_v_{percent}"] == pytest.approx(percent / 100, abs=1e-6)


@pytest.mark.parametrize("gain, expected", [(1.00251, 0.251), (0.99749, -0.251)])
def test_mirror_out1_against_out2_past_sigma_limit(tmp_path, gain, expected):
    stand_ins = mirrors([(gain, None), (1, None)])
    figures = mirror_figures(run_bench(tmp_path, "mirror", stand_ins))
    for percent in PERCENTS:
        assert figures[f"mirror_1x1_out1_vs_out2_pct_{percent}"] == pytest.approx(expected, abs=1e-6)
    log = run_bench(tmp_path, "mirror_mismatch", stand_ins)
    assert printed(log, "out1_vs_out2_pct") == pytest.approx([expected], abs=1e-6)
    assert printed(log, "out1_vs_in_pct") == pytest.approx([expected], abs=1e-6)


def test_mirror_open_output_prints_no_split(tmp_path):
    stand_ins = mirrors([(1, None), (None, None)])
    log = run_bench(tmp_path, "mirror", stand_ins)
    assert values(log, "ratio_error_pct")[1::4] == pytest.approx([100, 100, 100])
    for percent in PERCENTS:
        assert values(log, f"mirror_1x1_out1_vs_out2_pct_{percent}") == []
    assert values(run_bench(tmp_path, "mirror_mismatch", stand_ins), "out1_vs_out2_pct") == []


def test_pair_offset_in_both_signs(tmp_path):
    stand_ins = (
        PAIR.format(name="pair_s", vos="501u") + PAIR.format(name="pair_m", vos="-501u") + PAIR.format(name="pair_l", vos="0")
    )
    log = run_bench(tmp_path, "pair", stand_ins)
    assert values(log, "offset_uv") == pytest.approx([501, 501, 0], abs=0.1)
    assert values(log, "pair_s_signed_offset_uv") == pytest.approx([501], abs=0.1)
    assert values(log, "pair_m_signed_offset_uv") == pytest.approx([-501], abs=0.1)


@pytest.mark.parametrize("offset", ["1.001m", "-1.001m"])
def test_pair_mismatch_offset_past_sigma_limit(tmp_path, offset):
    log = run_bench(tmp_path, "pair_mismatch", PAIR.format(name="pair_m", vos=offset))
    assert printed(log, "offset_mv") == pytest.approx([float(offset[:-1])], abs=1e-6)


def test_pair_mismatch_open_drain_prints_no_offset(tmp_path):
    stand_in = PAIR.format(name="pair_m", vos="0").replace("bn DN S", "bn VSS S")
    assert values(run_bench(tmp_path, "pair_mismatch", stand_in), "offset_mv") == []
