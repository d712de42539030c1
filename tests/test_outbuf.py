import re

import klayout.db as db
import pytest

from badtile import build, rings, schematic, tech
from conftest import ROOT, wide_line_places
from test_ring import drawn_devices
from test_schematic import XSCHEM_CELLS, build_block, region, write


@pytest.fixture(scope="module")
def outbuf(tmp_path_factory, device_cache):
    return build_block("outbuf", XSCHEM_CELLS / "outbuf.sch", tmp_path_factory.mktemp("outbuf"), device_cache)


def test_layout_holds_the_schematic_devices(outbuf):
    _, top, recipe = outbuf
    drawn = drawn_devices(top)
    for device in schematic.read(recipe.netlist).cell("outbuf").devices:
        kind, sizes = drawn.pop(f"outbuf_{device.name.lower()}")
        assert kind == "mos", device.name
        assert {l for _, l in sizes} == {device.l}, device.name
        assert sum(w for w, _ in sizes) == pytest.approx(device.w), device.name
        assert len(sizes) == device.ng, device.name
    assert drawn == {}


def test_ports_labelled_and_rings_closed(outbuf):
    layout, top, recipe = outbuf
    labels = {}
    for metal, text_layer in tech.TEXTS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = region(top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            assert not under.is_empty(), f"{shape.text_string} is not over {metal.name}"
            labels[shape.text_string] = metal
    assert sorted(labels) == sorted(recipe.plan().ports) == sorted(["VDD", "VSS", "IN", "VBP", "VBN", "OUT"])
    frames, problems = rings.check(recipe.netlist.parent.parent / "gds" / "outbuf.gds")
    assert problems == []
    assert [(frame["kind"], frame["net"]) for frame in frames] == [("ntap", "VDD"), ("ptap", "VSS")]


def test_drawn_netlist_is_the_schematic(outbuf):
    _, _, recipe = outbuf
    drawn = {each.name: (each.kind, each.w, each.l, each.ng, {t.upper(): n for t, n in each.nets.items()})
             for each in recipe.circuit("outbuf").instances}
    expected = {device.name: (device.kind, device.w, device.l, device.ng, device.nets)
                for device in schematic.read(recipe.netlist).cell("outbuf").devices}
    assert drawn == expected


def test_width_edited_in_outbuf_schematic_reaches_layout(outbuf, tmp_path, device_cache):
    source = (XSCHEM_CELLS / "outbuf.sch").read_text()
    for role in ("MN", "MPO"):
        name = outbuf[2].plan().devices[role].name
        line = re.search(rf"^C \{{sg13g2_pr/sg13_hv_[np]mos\.sym\}} .*\{{name={name} .*$", source, re.M).group(0)
        width = float(re.search(r" w=([0-9.]+)u", line).group(1))
        source = source.replace(line, line.replace(f" w={width:g}u", f" w={width + 0.2:g}u"))
    copy = tmp_path / "outbuf.sch"
    copy.write_text(source)

    before = drawn_devices(outbuf[1])
    layout, top, _ = build_block("outbuf", copy, tmp_path / "build", device_cache)
    after = drawn_devices(top)
    for role in ("MN", "MPO"):
        cell_name = f"outbuf_{outbuf[2].plan().devices[role].name.lower()}"
        assert sum(w for w, _ in after[cell_name][1]) == pytest.approx(sum(w for w, _ in before[cell_name][1]) + 0.2)


# plans of hand-written netlists

BUFFER = """\
.subckt outbuf VDD VSS IN VBP VBN OUT
XA np VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XB mid IN np VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XC mid IN nn VSS sg13_hv_nmos w=0.3u l=3u ng=1 m=1
XD nn VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XE OUT mid VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XF OUT mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
"""


def read_plan(path):
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", path.parent)["outbuf"]
    return recipe.read_plan(path)


def test_roles_found_by_connections(tmp_path):
    plan = read_plan(write(tmp_path, BUFFER))
    assert {role: device.name for role, device in plan.devices.items()} == {
        "MPS": "A", "MP": "B", "MN": "C", "MNS": "D", "MPO": "E", "MNO": "F"}
    assert (plan.vdd, plan.vss, plan.input, plan.output, plan.middle, plan.bias_p, plan.bias_n) == (
        "VDD", "VSS", "IN", "OUT", "MID", "VBP", "VBN")
    assert plan.first.invert_n.l == 3 and plan.last["MPO"].w == 1


def test_device_order_does_not_matter(tmp_path):
    lines = BUFFER.splitlines()
    shuffled = "\n".join([lines[0]] + lines[1:-1][::-1] + [lines[-1]]) + "\n"
    assert {role: device.name for role, device in read_plan(write(tmp_path, shuffled)).devices.items()} == {
        role: device.name for role, device in read_plan(write(tmp_path, BUFFER, "other.spice")).devices.items()}


@pytest.mark.parametrize("old, new, message", [
    ("XD nn VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1\n", "", "the nmos from NN to VSS; the schematic has none"),
    ("XF OUT mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1\n", "", "the pmos from VDD to a drain shared"),
    (".ends", "XG OUT VSS cap_cmim w=2u l=2u m=1\n.ends", "no place for G"),
    (".ends", "XH OUT VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends", "no place for H"),
    ("XD nn VBN VSS VSS", "XD nn VBP VSS VSS", "must be six nets"),
    ("XA np VBP VDD VDD", "XA np VBP VDD VBP", "every sg13_hv_pmos body must be on one net"),
    (".subckt outbuf VDD VSS IN VBP VBN OUT", ".subckt outbuf VDD VSS IN VBP VBN OUT SPARE", "has ports VDD VSS IN VBP VBN OUT SPARE"),
    (".subckt outbuf VDD VSS IN VBP VBN OUT", ".subckt outbuf VDD VSS IN VBP VBN", "has ports VDD VSS IN VBP VBN"),
])
def test_schematic_unlike_the_layout_refused(tmp_path, old, new, message):
    assert old in BUFFER
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        read_plan(write(tmp_path, BUFFER.replace(old, new, 1)))


def test_buffer_built_of_instances_refused(tmp_path):
    text = BUFFER + ".subckt top VDD VSS IN VBP VBN OUT\nx1 VDD VSS IN VBP VBN OUT outbuf\n.ends\n"
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", tmp_path)["outbuf"]
    with pytest.raises(schematic.SchematicError, match="the layout draws devices only"):
        recipe.read_plan(write(tmp_path, text), name="top")


def test_missing_buffer_netlist_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the schematic netlist"):
        read_plan(tmp_path / "outbuf.spice")


def test_no_wide_line_space(outbuf):
    _, top, _ = outbuf
    assert wide_line_places(top) == []
