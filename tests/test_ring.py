import importlib.util
import re

import klayout.db as db
import pytest

from badtile import arrays, build, interleave, rings, schematic, tech
from conftest import ROOT, wide_line_places
from test_schematic import XSCHEM_CELLS, build_block, region, write

@pytest.fixture(scope="module")
def ring(tmp_path_factory, device_cache):
    return build_block("ring", XSCHEM_CELLS / "ring.sch", tmp_path_factory.mktemp("ring"), device_cache)


def measured(cell):
    """Kind and [(w, l)] of each gate, rppd body or MIM inside a wrapped device, in um, in the device's own frame."""
    gates = (region(cell, tech.ACTIV) & region(cell, tech.GATPOLY)).merged()
    for kind, shapes in (("mos", gates), ("rppd", region(cell, (128, 0))), ("cap_cmim", region(cell, tech.MIM))):
        if not shapes.is_empty():
            return kind, [(tech.to_um(p.bbox().width()), tech.to_um(p.bbox().height())) for p in shapes.each()]
    raise AssertionError(f"{cell.name} holds no device")


def drawn_devices(top):
    """{wrapper cell: (kind, [(w, l)] of every instance together)}, where w is the gate width of a MOS."""
    found = {}
    for instance in top.each_inst():
        kind, sizes = measured(instance.cell)
        if kind == "mos":
            sizes = [(height, width) for width, height in sizes]
        found.setdefault(instance.cell.name, (kind, []))[1].extend(sizes)
    return found


def test_layout_holds_the_schematic_devices(ring):
    layout, top, recipe = ring
    drawn = drawn_devices(top)
    expected = schematic.read(recipe.netlist).flatten("ring")
    for device in expected:
        kind, sizes = drawn.pop(f"ring_{device.name.lower().replace('.', '_')}")
        if device.kind == "rppd":
            # series parts: equal width, lengths adding up
            assert {w for w, _ in sizes} == {device.w}, device.name
            assert sum(l for _, l in sizes) == pytest.approx(device.l), device.name
        elif device.kind == "cap_cmim":
            assert sizes == [(device.w, device.l)], device.name
        else:
            # parallel fingers: equal length, widths adding up, one gate a finger
            assert {l for _, l in sizes} == {device.l}, device.name
            assert sum(w for w, _ in sizes) == pytest.approx(device.w), device.name
            assert len(sizes) == device.ng, device.name
    plan = recipe.plan()
    # a dummy at each end of every tier, and no other device
    for net, tiers in ((plan.vss, plan.nmos_tiers), (plan.vdd, plan.pmos_tiers)):
        prefix = f"ring_dummy_{net.lower()}"
        found = [name for name in drawn if name.startswith(prefix)]
        assert sum(len(drawn.pop(name)[1]) for name in found) == 2 * len(tiers), net
    assert drawn == {}


def test_ports_labelled_and_rings_closed(ring):
    layout, top, recipe = ring
    labels = {}
    for metal, text_layer in tech.TEXTS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = region(top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{shape.text_string} is not over {metal.name}"
            labels[shape.text_string] = metal
    assert sorted(labels) == sorted(recipe.plan().ports)
    # the buffers take their pmos bias from the ring's own line
    assert labels["VBP"] == tech.METAL4
    frames, problems = rings.check(recipe.netlist.parent.parent / "gds" / "ring.gds")
    assert problems == []
    assert [(frame["kind"], frame["net"]) for frame in frames] == [("ntap", "VDD"), ("ptap", "VSS")]


def test_facing_dummy_ties_keep_the_wide_line_space(ring):
    _, top, _ = ring
    assert wide_line_places(top) == []


def gate_centroid(top, names):
    positions = []
    for instance in top.each_inst():
        if instance.cell.name in names:
            gates = (region(instance.cell, tech.ACTIV) & region(instance.cell, tech.GATPOLY)).transformed(instance.trans)
            positions += [(p.bbox().center(), p.area()) for p in gates.each()]
    assert positions, names
    return tuple(interleave.centroid([(getattr(point, axis), area) for point, area in positions]) for axis in "xy")


@pytest.mark.xfail(strict=True, reason="the bias tiers lie beside the starving rows, so each bias device's centroid is on "
                   "its starving devices' along the row but 25.3 um below the starving nmos and 15.6 um above the "
                   "starving pmos across it")
def test_bias_centroids_at_row_centre(ring):
    _, top, recipe = ring
    plan = recipe.plan()
    for biases, role in ((plan.nmos, "mns"), (plan.pmos, "mps")):
        centre = gate_centroid(top, {f"ring_{stage.lower()}_{role}" for stage in plan.stages})
        for bias in biases:
            x, y = gate_centroid(top, {f"ring_{bias.device.name.lower()}"})
            assert abs(x - centre[0]) <= tech.GRID and abs(y - centre[1]) <= tech.GRID, bias.device.name


def test_bias_centroids_on_their_starving_devices(ring):
    _, top, recipe = ring
    plan = recipe.plan()
    for biases, role in ((plan.nmos, "mns"), (plan.pmos, "mps")):
        starving = gate_centroid(top, {f"ring_{stage.lower()}_{role}" for stage in plan.stages})
        centres = [gate_centroid(top, {f"ring_{bias.device.name.lower()}"}) for bias in biases]
        # along the row every bias device shares the starving devices' centroid; across it the tiers lie beside
        # the row, and the devices of one row share one centroid
        for bias, (x, y) in zip(biases, centres):
            assert abs(x - starving[0]) <= tech.GRID, bias.device.name
        for x, y in centres[1:]:
            assert abs(x - centres[0][0]) <= tech.GRID and abs(y - centres[0][1]) <= tech.GRID


def test_ring_about_as_wide_as_its_stage_columns(ring):
    _, top, recipe = ring
    plan = recipe.plan()
    span = db.Box()
    for instance in top.each_inst():
        if any(instance.cell.name.startswith(f"ring_{stage.lower()}_") for stage in plan.stages):
            span += instance.bbox()
    frames, _ = rings.check(recipe.netlist.parent.parent / "gds" / "ring.gds")
    outer = [frame["outer"] for frame in frames if frame["kind"] == "ptap"][0]
    assert outer[2] - outer[0] <= 1.1 * tech.to_um(span.width())


def test_width_edited_in_ring_schematic_reaches_layout(ring, tmp_path, device_cache):
    source = (XSCHEM_CELLS / "ring.sch").read_text()
    name = ring[2].plan().nmos[0].device.name
    line = re.search(rf"^C \{{sg13g2_pr/sg13_hv_nmos\.sym\}} .*\{{name={name} .*$", source, re.M).group(0)
    width = float(re.search(r" w=([0-9.]+)u", line).group(1))
    fingers = int(re.search(r" ng=(\d+)", line).group(1))
    wider = width + fingers if (width + fingers) / fingers <= 10 else width - fingers
    copy = tmp_path / "ring.sch"
    copy.write_text(source.replace(line, line.replace(f" w={width:g}u", f" w={wider:g}u")))

    cell_name = f"ring_{name.lower()}"
    before = drawn_devices(ring[1])[cell_name][1]
    # the layout is kept, because its cells go with it
    layout, top, _ = build_block("ring", copy, tmp_path / "build", device_cache)
    after = drawn_devices(top)[cell_name][1]
    assert sum(w for w, _ in before) == pytest.approx(width)
    assert sum(w for w, _ in after) == pytest.approx(wider)


@pytest.mark.parametrize("parts, counts", [
    (8, [2, 1, 1, 1, 1, 2]),
    (10, [2, 2, 1, 1, 2, 2]),
    (6, [1, 1, 1, 1, 1, 1]),
    (2, [1, 0, 0, 0, 0, 1]),
])
def test_parts_spread_symmetrically(parts, counts):
    assert interleave.spread(parts, 6) == counts


def test_odd_parts_need_a_centre_gap():
    assert interleave.spread(3, 5) == [1, 0, 1, 0, 1]
    with pytest.raises(ValueError, match="no centre gap"):
        interleave.spread(9, 6)


def test_tiers_mirror_in_pairs_with_a_common_centroid():
    for parts in ([12, 12], [8, 16], [16, 8]):
        rows = interleave.tiers(parts, 4)
        assert rows[3] == rows[0][::-1] and rows[2] == rows[1][::-1]
        for index, count in enumerate(parts):
            places = [(tier, slot - (len(row) - 1) / 2) for tier, row in enumerate(rows) for slot, each in enumerate(row)
                      if each == index]
            assert len(places) == count
            assert sum(x for _, x in places) == 0 and sum(tier for tier, _ in places) / count == 1.5
    assert interleave.tiers([12, 12], 4)[0] == [0, 1, 1, 0, 0, 1]


def test_middle_tier_is_its_own_mirror():
    assert interleave.tiers([1, 2], 3) == [[1], [0], [1]]
    assert interleave.tiers([2, 1], 1) == [[0, 1, 0]]
    with pytest.raises(ValueError, match="odd number of parts in the middle tier"):
        interleave.tiers([1, 1], 1)


@pytest.mark.parametrize("parts, count, message", [
    ([2, 2], 4, "leave tier 2, 3 empty"),
    ([1, 2], 2, "no centre gap"),
    ([4], 0, "one tier or more"),
])
def test_tiers_that_cannot_be_drawn_refused(parts, count, message):
    with pytest.raises(ValueError, match=message):
        interleave.tiers(parts, count)


def bias(name, w, l, ng):
    spec = importlib.util.spec_from_file_location("ring_recipe", ROOT / "blocks" / "ringpair" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    device = schematic.Device(name, "sg13_hv_nmos", w, l, ng, {"D": "A", "G": "A", "S": "VSS", "B": "VSS"})
    return module, module.Bias(device, ng)


@pytest.mark.parametrize("length, count", [(120, 4), (107.9, 5), (108, 4), (216, 2), (1000, 1)])
def test_tier_count_follows_the_row_length(length, count):
    module, diode = bias("MND", 108, 18, 12)
    _, mirror = bias("MNM", 108, 18, 12)
    assert len(module.arrange_tiers([diode, mirror], length)) == count


def test_tier_count_takes_the_longer_gate_in_both_orders():
    module, short = bias("MND", 108, 9, 12)
    _, long = bias("MNM", 108, 18, 12)
    assert len(module.arrange_tiers([short, long], 120)) == len(module.arrange_tiers([long, short], 120)) == 4


def test_fold_into_odd_parts():
    assert arrays.fold(100, 22) == 5
    assert arrays.fold(20, 22) == 1
    assert arrays.fold(140, 22) == 7
    assert arrays.folded_nets("N1", "G1", 3) == [("N1", "N1_1"), ("N1_2", "N1_1"), ("N1_2", "G1")]
    with pytest.raises(ValueError, match="cannot be folded"):
        arrays.fold(0.003, 22)


THREE = """\
.subckt stage IN OUT VBP VBN VDD VSS
XMPS np VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XMP OUT IN np VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMN OUT IN nn VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMNS nn VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
.subckt ring VDD VSS ICTL N1 N2 N3
XMND ICTL ICTL VSS VSS sg13_hv_nmos w=16u l=4u ng=2 m=1
XMNM VBP ICTL VSS VSS sg13_hv_nmos w=16u l=4u ng=2 m=1
XMPD VBP VBP VDD VDD sg13_hv_pmos w=16u l=4u ng=2 m=1
XCBN ICTL VSS cap_cmim w=4u l=4u m=1
XCBP VBP VDD cap_cmim w=4u l=4u m=1
x1 G3 N1 VBP ICTL VDD VSS stage
x2 G1 N2 VBP ICTL VDD VSS stage
x3 G2 N3 VBP ICTL VDD VSS stage
XC1 N1 VSS cap_cmim w=2u l=2u m=1
XC2 N2 VSS cap_cmim w=2u l=2u m=1
XC3 N3 VSS cap_cmim w=2u l=2u m=1
XR1 N1 G1 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XR2 N2 G2 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XR3 N3 G3 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
.ends
"""


def read_plan(path):
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", path.parent)["ring"]
    return recipe.read_plan(path)


def test_plan_of_a_small_ring(tmp_path):
    plan = read_plan(write(tmp_path, THREE))
    assert plan.stages == ["X1", "X2", "X3"] and plan.outputs == ["N1", "N2", "N3"]
    assert (plan.vdd, plan.vss, plan.bias_n, plan.bias_p) == ("VDD", "VSS", "ICTL", "VBP")
    assert [bias.device.name for bias in plan.nmos + plan.pmos] == ["MND", "MNM", "MPD"]
    assert plan.resistor_parts == 3
    # one 4 um gate a tier would leave the middle of four tiers empty, so two tiers hold the four parts
    assert plan.nmos_tiers == [[0, 1], [1, 0]]
    assert plan.pmos_tiers == [[0], [0]]


def test_one_diode_part_and_two_mirror_parts_drawn_in_three_tiers(tmp_path):
    plan = read_plan(write(tmp_path, THREE.replace("w=16u l=4u ng=2 m=1\nXMNM", "w=8u l=4u ng=1 m=1\nXMNM", 1)))
    assert plan.nmos_tiers == [[1], [0], [1]]


@pytest.mark.parametrize("old, new, message", [
    ("XC2 N2 VSS cap_cmim w=2u l=2u m=1\n", "", "the load of N2; the schematic has none"),
    ("XR3 N3 G3 VSS", "XR3 N3 G1 VSS", "the rppd from N3 to G3"),
    ("XC3 N3 VSS cap_cmim w=2u", "XC3 N3 VSS cap_cmim w=3u", "every node capacitor alike"),
    (".ends\n.subckt ring", "XEXTRA OUT VSS cap_cmim w=2u l=2u m=1\n.ends\n.subckt ring", "holds EXTRA, MN, MNS, MP, MPS"),
    ("XCBP VBP VDD cap_cmim w=4u l=4u m=1\n", "XCBP VBP VDD cap_cmim w=4u l=4u m=1\nXX VBP VSS cap_cmim w=4u l=4u m=1\n",
     "no place for X"),
    ("w=16u l=4u ng=2 m=1\nXMNM VBP ICTL VSS VSS sg13_hv_nmos w=16u l=4u ng=2",
     "w=8u l=4u ng=1 m=1\nXMNM VBP ICTL VSS VSS sg13_hv_nmos w=8u l=4u ng=1", "cannot be drawn in tiers about one centre"),
])
def test_schematic_unlike_the_layout_refused(tmp_path, old, new, message):
    assert old in THREE
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        read_plan(write(tmp_path, THREE.replace(old, new, 1)))


def test_missing_ring_netlist_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the schematic netlist"):
        read_plan(tmp_path / "ring.spice")
