import pytest

from badtile import parasitics

# two pieces of OUT1 and one of IN: 3.2 + 1.1 fF between them, 0.5 fF inside OUT1, which is no coupling
EXTRACTED = """\
* test case in the form that Magic writes
.subckt m IN OUT1 VDD
X0 OUT1__a IN__b VDD VDD sg13_hv_pmos w=1u l=1u
Cw0 IN__b OUT1__a 3.2e-15
Cw1 OUT1 IN 1.1f
Cw2 OUT1__a OUT1 0.5e-15
Cw3 VDD__x IN__b 2e-15
Rw0 OUT1 OUT1__a 10
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "m.spice"
    path.write_text(text)
    return path


def test_pieces_summed_by_net(tmp_path):
    totals = parasitics.coupling(write(tmp_path, EXTRACTED))
    assert parasitics.between(totals, "OUT1", "IN") == pytest.approx(4.3)
    assert parasitics.between(totals, "IN", "OUT1") == pytest.approx(4.3)
    assert parasitics.between(totals, "IN", "VDD") == pytest.approx(2.0)
    assert parasitics.between(totals, "OUT1", "VDD") == 0
    assert ("OUT1", "OUT1") not in totals


def test_command_prints_pairs_of_the_nets_asked(tmp_path, capsys):
    assert parasitics.main([str(write(tmp_path, EXTRACTED)), "VDD"]) == 0
    assert capsys.readouterr().out.splitlines() == ["IN VDD 2.000 fF", "OUT1 VDD 0.000 fF"]


@pytest.mark.parametrize(
    "text, message",
    [
        (EXTRACTED.replace("3.2e-15", "lots"), "not a number"),
        (EXTRACTED.replace("Cw1 OUT1 IN 1.1f", "Cw1 OUT1 IN"), "two nodes and a value"),
        (EXTRACTED.replace("Cw", "Rc"), "no capacitor"),
    ],
)
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(parasitics.NetlistError, match=message):
        parasitics.coupling(write(tmp_path, text))


def test_missing_netlist_and_unknown_net_fail(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice")]) == 1
    assert parasitics.main([str(write(tmp_path, EXTRACTED)), "OUT2"]) == 1
