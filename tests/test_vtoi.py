import importlib.util
import re

import klayout.db as db
import pytest

from badtile import build, interleave, rings, schematic, tech, upright
from badtile.channel import Slot
from badtile.device import make
from badtile.magic import Request
from conftest import ROOT, wide_line_places
from test_schematic import XSCHEM_CELLS, build_block, region, write


@pytest.fixture(scope="module")
def vtoi(tmp_path_factory, device_cache):
    return build_block("vtoi", XSCHEM_CELLS / "vtoi.sch", tmp_path_factory.mktemp("vtoi"), device_cache)


def vtoi_recipe():
    return build.load_recipes(ROOT / "blocks" / "ringpair", ROOT / "build")["vtoi"]


def vtoi_module():
    spec = importlib.util.spec_from_file_location("vtoi_recipe", ROOT / "blocks" / "ringpair" / "vtoi.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate_area(cell):
    return tech.to_um(tech.to_um((region(cell, tech.ACTIV) & region(cell, tech.GATPOLY)).merged().area()))


def test_ports_labelled_and_rings_closed(vtoi):
    layout, top, recipe = vtoi
    labels = {}
    for metal, text_layer in tech.TEXTS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = region(top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{shape.text_string} is not over {metal.name}"
            labels[shape.text_string] = metal
    assert sorted(labels) == sorted(recipe.plan().ports)
    frames, problems = rings.check(recipe.netlist.parent.parent / "gds" / "vtoi.gds")
    assert problems == []
    assert [(frame["kind"], frame["net"]) for frame in frames] == [("ntap", "VDD"), ("ptap", "VSS"), ("ptap", "VSS"),
                                                                   ("ptap", "VSS")]


def test_drawn_sizes_add_up_to_the_schematic(vtoi):
    _, _, recipe = vtoi
    drawn = recipe.circuit("vtoi")
    for device in schematic.read(recipe.netlist).cell("vtoi").devices:
        pieces = [each for each in drawn.instances if each.name.startswith(f"{device.name}_")]
        assert pieces, device.name
        if device.kind == "rppd":
            assert {each.w for each in pieces} == {device.w}, device.name
            assert sum(each.l for each in pieces) == pytest.approx(device.l), device.name
        elif device.kind == "cap_cmim":
            assert sum(each.w * each.l for each in pieces) == pytest.approx(device.w * device.l), device.name
            assert {(each.nets["plus"], each.nets["minus"]) for each in pieces} == {(device.nets["PLUS"], device.nets["MINUS"])}, device.name
        else:
            assert {each.l for each in pieces} == {device.l}, device.name
            assert sum(each.w for each in pieces) == pytest.approx(device.w), device.name
            nets = {(each.nets["d"], each.nets["g"], each.nets["s"]) for each in pieces}
            assert nets == {(device.nets["D"], device.nets["G"], device.nets["S"])}, device.name


def test_layout_is_its_own_mirror_image(vtoi):
    _, top, _ = vtoi
    # every instance has one of its own size at the mirrored place
    found = {}
    for instance in top.each_inst():
        box = instance.bbox()
        found.setdefault((box.width(), box.height()), []).append(box.center())
    for size, centres in found.items():
        for centre in centres:
            assert any(abs(other.x + centre.x) <= 5 and abs(other.y - centre.y) <= 5 for other in centres), (size, centre)


def test_width_edited_in_vtoi_schematic_reaches_layout(vtoi, tmp_path, device_cache):
    source = (XSCHEM_CELLS / "vtoi.sch").read_text()
    plan = vtoi[2].plan()
    name, fingers = plan.capacitor.name, plan.capacitor.ng
    line = re.search(rf"^C \{{sg13g2_pr/sg13_hv_nmos\.sym\}} .*\{{name={name} .*$", source, re.M).group(0)
    width = float(re.search(r" w=([0-9.]+)u", line).group(1))
    length = float(re.search(r" l=([0-9.]+)u", line).group(1))
    narrower = width - 2 * fingers
    copy = tmp_path / "vtoi.sch"
    copy.write_text(source.replace(line, line.replace(f" w={width:g}u", f" w={narrower:g}u")))
    # the layout is kept, because its cells go with it
    edited, top, _ = build_block("vtoi", copy, tmp_path / "build", device_cache)
    assert gate_area(vtoi[1]) - gate_area(top) == pytest.approx(2 * fingers * length, abs=0.01)


SMALL = """\
.subckt vtoi VDD VSS VINP VINN IVTOI IOUT
XMB IVTOI IVTOI VSS VSS sg13_hv_nmos w=8u l=4u ng=4 m=1
XMT1 T1 IVTOI VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1
XMT2 T2 IVTOI VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1
XMK1 RA IVTOI VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1
XMK2 RB IVTOI VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1
XMI1A O1 VINP T1 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMI1B D1 RA T1 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XML1A O1 D1 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XML1B D1 D1 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP1 RA O1 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1
XMC1 IOUT O1 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1
XCC1 O1 K1_0 cap_cmim w=45u l=45u m=1
XRC1_1 K1_0 K1_1 VSS rppd w=0.5e-6 l=40e-6 m=1 b=0
XRC1_2 K1_1 RA VSS rppd w=0.5e-6 l=40e-6 m=1 b=0
XMI2A O2 VINN T2 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMI2B D2 RB T2 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XML2A O2 D2 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XML2B D2 D2 VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP2 RB O2 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1
XMC2 Y O2 VDD VDD sg13_hv_pmos w=12u l=2u ng=1 m=1
XCC2 O2 K2_0 cap_cmim w=45u l=45u m=1
XRC2_1 K2_0 K2_1 VSS rppd w=0.5e-6 l=40e-6 m=1 b=0
XRC2_2 K2_1 RB VSS rppd w=0.5e-6 l=40e-6 m=1 b=0
XRV1 RA RM VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XRV2 RM RB VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XMCM VSS RM VSS VSS sg13_hv_nmos w=20u l=5u ng=4 m=1
XMD Y Y VSS VSS sg13_hv_nmos w=24u l=30u ng=2 m=1
XMM IOUT Y VSS VSS sg13_hv_nmos w=24u l=30u ng=2 m=1
.ends
"""


def read_plan(path):
    return vtoi_recipe().read_plan(path)


def test_plan_of_a_small_vtoi(tmp_path):
    plan = read_plan(write(tmp_path, SMALL))
    assert (plan.vdd, plan.vss, plan.bias, plan.middle) == ("VDD", "VSS", "IVTOI", "RM")
    first, second = plan.sides
    assert first.nets == {"IN": "VINP", "O": "O1", "D": "D1", "T": "T1", "F": "RA", "X": "IOUT", "K": "K1_0"}
    assert second.nets == {"IN": "VINN", "O": "O2", "D": "D2", "T": "T2", "F": "RB", "X": "Y", "K": "K2_0"}
    assert [d.name for d in first.devices()] == ["MI1A", "MI1B", "MT1", "MK1", "ML1A", "ML1B", "MP1", "MC1"]
    assert [(r.device.name, r.plus, r.minus, r.parts) for r in first.compensation] == [
        ("RC1_1", "K1_0", "K1_1", 2), ("RC1_2", "K1_1", "RA", 2)]
    assert [(r.device.name, r.plus, r.minus, r.parts) for r in plan.sensing] == [
        ("RV1", "RA", "RM", 2), ("RV2", "RM", "RB", 2)]
    assert (plan.capacitor.name, plan.mirror_diode.name, plan.mirror_output.name) == ("MCM", "MD", "MM")
    assert plan.mim() == (Request("cap_cmim", 22.5, 22.5), 2)
    assert plan.unit() == Request("sg13_hv_nmos", 2, 4, 1)
    assert [(branch.drain, branch.gate, branch.count, branch.request.w) for branch in plan.mirror_rows()] == [
        ("Y", "Y", 4, 6), ("IOUT", "Y", 4, 6)]


@pytest.mark.parametrize("old, new, message", [
    ("XMK2 RB IVTOI VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1\n", "", "the sink on RB; the schematic has none"),
    ("XMI2A O2 VINN T2 VSS sg13_hv_nmos w=8u", "XMI2A O2 VINN T2 VSS sg13_hv_nmos w=12u",
     "MI2A and MI2B are drawn as one matched pair"),
    ("XMT2 T2 IVTOI VSS VSS sg13_hv_nmos w=4u", "XMT2 T2 IVTOI VSS VSS sg13_hv_nmos w=6u",
     "MT1 and MT2 are drawn as mirror images"),
    ("XMM IOUT Y VSS VSS sg13_hv_nmos w=24u", "XMM IOUT Y VSS VSS sg13_hv_nmos w=12u", "MD and MM must have one size"),
    ("XMC1 IOUT O1 VDD VDD sg13_hv_pmos w=12u", "XMC1 IOUT O1 VDD VDD sg13_hv_pmos w=6u",
     "MP1 and MC1 are drawn as one matched group"),
    ("XML1B D1 D1 VDD VDD sg13_hv_pmos w=2u l=2u", "XML1B D1 D1 VDD VDD sg13_hv_pmos w=2u l=3u",
     "ML1A and ML1B are drawn as one matched group"),
    ("XRV2 RM RB VSS rppd w=0.5e-6 l=30e-6", "XRV2 RM RB VSS rppd w=0.5e-6 l=40e-6", "equal halves either side of RM"),
    ("XRC2_2 K2_1 RB VSS rppd w=0.5e-6 l=40e-6", "XRC2_2 K2_1 RB VSS rppd w=0.5e-6 l=30e-6",
     "compensation chains are drawn as mirror images"),
    ("XMCM VSS RM VSS VSS sg13_hv_nmos w=20u l=5u ng=4 m=1\n",
     "XMCM VSS RM VSS VSS sg13_hv_nmos w=20u l=5u ng=4 m=1\nXCX RM VSS cap_cmim w=5u l=5u m=1\n", "no place for CX"),
    ("XMB IVTOI IVTOI VSS VSS sg13_hv_nmos w=8u l=4u ng=4", "XMB IVTOI IVTOI VSS VSS sg13_hv_nmos w=6u l=4u ng=3",
     "MB must have an even number of fingers"),
    ("XMB IVTOI IVTOI VSS VSS sg13_hv_nmos w=8u l=4u ng=4", "XMB IVTOI IVTOI VSS VSS sg13_hv_nmos w=8u l=5u ng=4",
     "are drawn as one unit"),
    ("XCC1 O1 K1_0 cap_cmim w=45u l=45u", "XCC1 O1 K1_0 cap_cmim w=45.01u l=45.01u",
     "CC1 and CC2 are drawn as mirror images"),
    (".subckt vtoi VDD VSS VINP VINN IVTOI IOUT", ".subckt vtoi VDD VSS VINP VINN IVTOI IOUT EXTRA",
     "cannot pin EXTRA"),
])
def test_schematic_unlike_the_layout_refused(tmp_path, old, new, message):
    assert old in SMALL
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        read_plan(write(tmp_path, SMALL.replace(old, new, 1)))


def test_missing_vtoi_netlist_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the schematic netlist"):
        read_plan(tmp_path / "vtoi.spice")


def device(kind, w, l, ng, name="M1"):
    return schematic.Device(name, kind, w, l, ng, {})


@pytest.mark.parametrize("w, ng, count", [(12, 1, 2), (24, 2, 4), (6, 1, 2), (20, 1, 2), (20.01, 1, 6), (9, 3, 4)])
def test_parts_even_and_within_the_widest_finger(w, ng, count):
    assert vtoi_module().parts(device("sg13_hv_pmos", w, 12, ng)) == count


def test_parts_off_the_grid_refused():
    with pytest.raises(schematic.SchematicError, match="even number of on-grid parts"):
        vtoi_module().parts(device("sg13_hv_pmos", 0.005, 12, 1))


@pytest.mark.parametrize("side, count, unit", [(45, 2, 22.5), (30, 1, 30), (30.01, 2, 15.005), (60, 2, 30), (90, 3, 30)])
def test_mim_in_the_fewest_equal_units(side, count, unit):
    found = vtoi_module().mim_units(device("cap_cmim", side, side, 1, "CC1"))
    assert found == (Request("cap_cmim", unit, unit), count)


def test_mim_off_the_grid_refused():
    with pytest.raises(schematic.SchematicError, match="does not divide into 3 x 3 on-grid units"):
        vtoi_module().mim_units(device("cap_cmim", 61, 61, 1, "CC1"))


def centroid(row, prefix):
    places = [index for index, (label, _, _) in enumerate(row) if label.startswith(prefix)]
    return sum(places) / len(places)


def test_rows_share_their_centroids(tmp_path):
    module = vtoi_module()
    plan = read_plan(write(tmp_path, SMALL))
    bias = module._bias_slots(plan)
    middle = (len(bias) - 1) / 2
    assert [centroid(bias, name) for name in ("MB_", "MK1_", "MK2_")] == [middle] * 3
    assert bias[0][0] == bias[-1][0] == "DUMMY"
    # each tail beside the dummy at its own end
    assert {label for label, _, _ in bias[1:3]} == {"MT1_1", "MT1_2"}
    assert {label for label, _, _ in bias[-3:-1]} == {"MT2_1", "MT2_2"}
    mirror = module._mirror_slots(plan)
    assert centroid(mirror, "MD_") == centroid(mirror, "MM_") == (len(mirror) - 1) / 2
    pmos = module._pmos_slots(plan, plan.sides[0])
    assert centroid(pmos, "ML1A_") == centroid(pmos, "ML1B_")
    assert centroid(pmos, "MP1_") == centroid(pmos, "MC1_")
    assert [label for label, _, _ in pmos[:1] + pmos[-1:]] == ["DUMMY", "DUMMY"]


def test_sinks_share_first_and_second_moments_in_the_bias_row(vtoi):
    plan = vtoi[2].plan()
    row = [label.rsplit("_", 1)[0] for label, _, _ in vtoi_module()._bias_slots(plan)]
    first, second = (side.sink.name for side in plan.sides)
    assert moments(row, first) == moments(row, second)
    assert moments(row, plan.diode.name)[0] == 0


def moments(row, device):
    middle = (len(row) - 1) / 2
    places = [index - middle for index, each in enumerate(row) if each == device]
    return sum(places) / len(places), sum(place * place for place in places) / len(places)


def test_balanced_row_gives_matched_devices_one_second_moment():
    row = interleave.balanced([8, 6, 6], (1, 2))
    assert row == row[::-1] and [row.count(index) for index in range(3)] == [8, 6, 6]
    assert [moments(row, index)[0] for index in range(3)] == [0, 0, 0]
    assert moments(row, 1) == moments(row, 2)
    # the same devices listed in another order end with the same moments
    other = interleave.balanced([6, 6, 8], (0, 1))
    assert moments(other, 0) == moments(other, 1) == moments(row, 1)
    assert moments(other, 2) == moments(row, 0)


def test_balanced_row_without_an_exact_match_takes_the_closest():
    # two parts a half cannot give equal second moments; A B B A is the closest
    assert interleave.balanced([4, 4], (0, 1)) == [0, 1, 1, 0, 0, 1, 1, 0]


def test_balanced_row_spreads_evenly_past_its_search_limit():
    row = interleave.balanced([8, 6, 6], (1, 2), most=4199)
    assert row == row[::-1] and [row.count(index) for index in range(3)] == [8, 6, 6]
    assert row != interleave.balanced([8, 6, 6], (1, 2), most=4200)


@pytest.mark.parametrize("counts, matched, message", [
    ([8, 5, 5], (1, 2), "even count"),
    ([8, 6, 4], (1, 2), "matched but have 6 and 4"),
])
def test_balanced_row_refuses_what_it_cannot_draw(counts, matched, message):
    with pytest.raises(ValueError, match=message):
        interleave.balanced(counts, matched)


def test_upright_row_pins_and_ties(device_cache):
    request = Request("sg13_hv_nmos", 3, 20, 1)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("top")
    unit = make(layout, request, device_cache.get([request]), "unit")
    slots = [Slot("A", unit, {"D": "A", "G": "G", "S": "VSS"}), Slot("B", unit, {"D": "VSS", "G": "G", "S": "VSS"}),
             Slot("DUMMY", unit, {"D": "VSS", "G": "VSS", "S": "VSS"})]
    placed = upright.place_row(top, slots, 0, 0, 600)
    body = upright.outline(unit)
    assert upright.row_width(slots, 600) == 3 * body.width() + 2 * 600
    assert [each.body.left for each, _ in placed] == [0, body.width() + 600, 2 * (body.width() + 600)]
    assert all(each.body.bottom == 0 for each, _ in placed)
    up = upright.pins(*placed[0], "VSS", True)
    assert [(pin.net, pin.metal1) for pin in up] == [("G", True), ("A", False)]
    gate, drain = placed[0][0].box("G"), placed[0][0].box("D")
    assert gate.left < up[0].x < gate.right and up[0].y == gate.top - 190
    assert drain.left < up[1].x < drain.right and up[1].y == drain.top - 190
    down = upright.pins(*placed[0], "VSS", False)
    assert down[0].y == gate.bottom + 190 and not down[0].up
    # a drain on the rail is tied, not taken to a track, and a dummy has no pins
    assert [pin.net for pin in upright.pins(*placed[1], "VSS", True)] == ["G"]
    assert upright.pins(*placed[2], "VSS", True) == []
    for each, slot in placed:
        upright.tie(top, each, slot, "VSS", -2000)
    metal1 = region(top, tech.METAL1).merged()
    rail = db.Region(db.Box(-10000, -2100, 100000, -1900))
    touching = metal1.interacting(rail)
    # the gate strap of a working unit stays off the rail, the dummy's reaches it
    for index, reaches in ((0, False), (1, False), (2, True)):
        strap = db.Region(placed[index][0].box("G"))
        assert (not (touching & strap).is_empty()) == reaches, index


def test_no_wide_line_space(vtoi):
    _, top, _ = vtoi
    assert wide_line_places(top) == []
