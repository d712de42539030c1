import re

import klayout.db as db
import pytest

from badtile import arrays, build, channel, rings, schematic, tech
from conftest import ROOT, wide_line_places
from test_schematic import XSCHEM_CELLS, build_block, region, write


@pytest.fixture(scope="module")
def bias(tmp_path_factory, device_cache):
    return build_block("bias", XSCHEM_CELLS / "bias.sch", tmp_path_factory.mktemp("bias"), device_cache)


def gate_area(cell):
    return tech.to_um(tech.to_um((region(cell, tech.ACTIV) & region(cell, tech.GATPOLY)).merged().area()))


def test_ports_labelled_and_rings_closed(bias):
    layout, top, recipe = bias
    labels = {}
    for metal, text_layer in tech.TEXTS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = region(top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{shape.text_string} is not over {metal.name}"
            labels[shape.text_string] = metal
    assert sorted(labels) == sorted(recipe.plan().ports)
    frames, problems = rings.check(recipe.netlist.parent.parent / "gds" / "bias.gds")
    assert problems == []
    assert [(frame["kind"], frame["net"]) for frame in frames] == [("ntap", "VDD"), ("ntap", "VDD"), ("ptap", "VSS")]


def test_drawn_widths_add_up_to_the_schematic(bias):
    _, _, recipe = bias
    drawn = recipe.circuit("bias")
    expected = schematic.read(recipe.netlist).cell("bias").devices
    mos = [device for device in expected if device.kind.startswith("sg13_")]
    total = sum(device.w * device.l for device in mos)
    parts = [each for each in drawn.instances if each.kind.startswith("sg13_") and len(set(each.nets.values())) > 1]
    assert sum(each.w * each.l for each in parts) == pytest.approx(total)
    for resistor in (device for device in expected if device.kind == "rppd"):
        pieces = [each for each in drawn.instances if each.name.startswith(f"{resistor.name}_")]
        assert sum(each.l for each in pieces) == pytest.approx(resistor.l), resistor.name


def test_gate_line_reaches_pr_through_one_via(bias):
    _, top, _ = bias
    # the copy mirror's diode drain track runs through the origin and joins both gate tracks on Metal3
    metal3 = region(top, tech.METAL3).merged()
    pieces = [piece for piece in metal3.each() if piece.inside(db.Point(0, 0))]
    assert len(pieces) == 1
    assert (region(top, tech.VIA3) & db.Region(pieces[0])).count() == 1


def test_width_edited_in_bias_schematic_reaches_layout(bias, tmp_path, device_cache):
    source = (XSCHEM_CELLS / "bias.sch").read_text()
    line = re.search(r"^C \{sg13g2_pr/sg13_hv_pmos\.sym\} .*\{name=MPA .*$", source, re.M).group(0)
    width = float(re.search(r" w=([0-9.]+)u", line).group(1))
    length = float(re.search(r" l=([0-9.]+)u", line).group(1))
    copy = tmp_path / "bias.sch"
    copy.write_text(source.replace(line, line.replace(f" w={width:g}u", f" w={width - 1:g}u")))
    # the layout is kept, because its cells go with it
    edited, top, _ = build_block("bias", copy, tmp_path / "build", device_cache)
    # the dummy beside MPA copies it, so the drawn gate shrinks twice
    assert gate_area(bias[1]) - gate_area(top) == pytest.approx(2 * length, abs=0.01)


SMALL = """\
.subckt bias VDD VSS IREF ISENSE
XMN1 NA NA VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMN2 PA NA RS VSS sg13_hv_nmos w=16u l=1u ng=4 m=1
XRP RS VSS VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XMPA PA PA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMPB NA PA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMC1 CB CA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMC2 CP CB CA VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XRC1 CA CR1 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XRC2 CR1 VSS VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XMPC CP CP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMPF CB CP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMSP PR NA VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMSC PR CA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMR PR PR VDD VDD sg13_hv_pmos w=4u l=2u ng=2 m=1
XMO IREF PR VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
XMS ISENSE PR VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
XCG PR VDD cap_cmim w=5u l=5u m=1
XMUA SX PA VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMUC SU CP SX VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMKA NA SU VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMKC CB SU VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMW1 SW1 VSS SU VDD sg13_hv_pmos w=0.3u l=5u ng=1 m=1
XMW2 SB VSS SW1 VDD sg13_hv_pmos w=0.3u l=5u ng=1 m=1
XRS SB VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
"""


def read_plan(path):
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", path.parent)["bias"]
    return recipe.read_plan(path)


def test_plan_of_a_small_bias(tmp_path):
    plan = read_plan(write(tmp_path, SMALL))
    assert (plan.vdd, plan.vss) == ("VDD", "VSS")
    assert plan.nets["PR"] == "PR" and plan.nets["SU"] == "SU" and plan.nets["SB"] == "SB"
    assert plan.units == 4 and plan.arrangement() == [1, 1, 0, 1, 1]
    assert [device.name for device in plan.chain] == ["MW1", "MW2"]
    assert [(r.device.name, r.plus, r.minus, r.parts) for r in plan.resistors] == [
        ("RP", "RS", "VSS", 2), ("RC1", "CA", "CR1", 2), ("RC2", "CR1", "VSS", 2), ("RS", "SB", "VSS", 1)]
    rows = plan.rows()
    assert [branch.drain for branch in rows.branches] == ["PR", "IREF", "ISENSE"]
    assert rows.partners == (0, 2, 1)


@pytest.mark.parametrize("old, new, message", [
    ("XMKC CB SU VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1\n", "", "the pmos from CB on SU; the schematic has none"),
    ("XMN2 PA NA RS VSS sg13_hv_nmos w=16u l=1u ng=4", "XMN2 PA NA RS VSS sg13_hv_nmos w=15u l=1u ng=4",
     "must be a whole number of MN1's fingers"),
    ("XCG PR VDD cap_cmim w=5u l=5u m=1\n", "XCG PR VDD cap_cmim w=5u l=5u m=1\nXCX PR VSS cap_cmim w=5u l=5u m=1\n",
     "no place for CX"),
    ("XMW2 SB VSS SW1 VDD sg13_hv_pmos w=0.3u l=5u", "XMW2 SB VSS SW1 VDD sg13_hv_pmos w=0.3u l=6u",
     "start-up chain alike"),
    ("XRC2 CR1 VSS VSS", "XRC2 CR1 CR2 VSS", "at CR2 it finds none"),
])
def test_schematic_unlike_the_layout_refused(tmp_path, old, new, message):
    assert old in SMALL
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        read_plan(write(tmp_path, SMALL.replace(old, new, 1)))


def test_resistor_ending_on_the_rail_at_a_part_top_refused(tmp_path, device_cache):
    # one part of RS from SB ends on VSS at its top, which only a dummy may do
    path = write(tmp_path, SMALL)
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", tmp_path)["bias"].at(path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(schematic.SchematicError, match="rail at its top only"):
        recipe.draw(layout, "bias", device_cache.get(recipe.requests()))


def test_missing_bias_netlist_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the schematic netlist"):
        read_plan(tmp_path / "bias.spice")


def test_track_levels_by_left_edge():
    spans = [("A", 0, 1000), ("B", 1400, 2000), ("C", 500, 1500)]
    assert channel.levels(spans) == {"A": 0, "B": 0, "C": 1}
    assert channel.levels(spans[::-1]) == {"A": 0, "B": 0, "C": 1}
    # one unit short of the space puts the second span a level up
    assert channel.levels([("A", 0, 1000), ("B", 1399, 2000)]) == {"A": 0, "B": 1}
    with pytest.raises(ValueError, match="ends at"):
        channel.levels([("A", 10, 0)])


def test_track_spans_reach_a_trunk_on_either_side():
    pins = [channel.Pin("A", 2000, 0, True), channel.Pin("A", 3000, 0, True), channel.Pin("B", 2500, 0, True)]
    found = channel.Channel(pins, True, {"A": 1000, "B": 4000})
    assert found.spans == {"A": (1000, 3000), "B": (2500, 4000)}
    assert channel.Channel(pins, True, {}).spans == {"A": (2000, 3000), "B": (2500, 2500)}


def test_split_into_equal_parts():
    assert arrays.split(91.7, 20) == 5
    assert arrays.split(20, 20) == 1
    assert arrays.split(20.01, 20) == 2
    assert arrays.split(40, 13) == 4
    with pytest.raises(ValueError, match="cannot be split"):
        arrays.split(0.003, 20)


def test_upright_chain_enters_where_asked():
    assert arrays.chain_nets("A", "B", 3) == [("A_1", "A"), ("A_1", "A_2"), ("B", "A_2")]
    assert arrays.chain_nets("A", "B", 2, start_top=True) == [("A", "A_1"), ("B", "A_1")]


def test_no_wide_line_space(bias):
    _, top, _ = bias
    assert wide_line_places(top) == []
