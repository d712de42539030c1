import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from badtile import build, schematic, starved, tech
from badtile.magic import Request
from conftest import CASES, ROOT, needs, wide_line_places

XSCHEM_CELLS = ROOT / "xschem" / "cells"

INVERTER = """\
.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 m=1
{line}
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def xschem_netlist(schematic_path, out):
    needs("xschem")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    spice = out / (schematic_path.stem + ".spice")
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(out), "-N", spice.name, str(schematic_path)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120,
    )
    assert done.returncode == 0 and spice.is_file(), done.stdout + done.stderr
    return spice


# hand-written netlist

def test_levels_cells_and_ports():
    netlist = schematic.read(CASES / "schematic_levels.spice")
    top = netlist.cell("Top")
    assert (top.name, top.ports) == ("TOP", ["VDD", "VSS", "A", "Y"])
    assert [(c.name, c.cell_name, c.nets) for c in top.children] == [
        ("XBUF", "BUFFER", {"IN": "A", "OUT": "Y", "VDD": "VDD", "VSS": "VSS"})
    ]
    assert [c.name for c in netlist.cell("buffer").children] == ["XINV1", "XINV2"]
    assert netlist.cell("buffer").devices == []


def test_levels_devices_and_sizes():
    netlist = schematic.read(CASES / "schematic_levels.spice")
    inverter = {d.name: d for d in netlist.cell("inverter").devices}
    assert (inverter["MP"].kind, inverter["MP"].w, inverter["MP"].l, inverter["MP"].ng) == ("sg13_hv_pmos", 4, 0.45, 2)
    assert (inverter["MN"].kind, inverter["MN"].w, inverter["MN"].l, inverter["MN"].ng) == ("sg13_hv_nmos", 2, 0.45, 1)
    assert inverter["MP"].request() == Request("sg13_hv_pmos", 4, 0.45, 2)
    top = {d.name: d for d in netlist.cell("top").devices}
    assert (top["CL"].kind, top["CL"].w, top["CL"].l, top["CL"].nets) == (
        "cap_cmim", 6.55, 6.55, {"PLUS": "Y", "MINUS": "VSS"})
    assert (top["RB"].kind, top["RB"].w, top["RB"].l, top["RB"].nets) == (
        "rppd", 1, 10, {"PLUS": "VDD", "MINUS": "A", "BULK": "VSS"})
    assert top["RB"].request() == Request("rppd", 1, 10)


def test_levels_flattened():
    flat = {d.name: d.nets for d in schematic.read(CASES / "schematic_levels.spice").flatten("top")}
    assert flat == {
        "CL": {"PLUS": "Y", "MINUS": "VSS"},
        "RB": {"PLUS": "VDD", "MINUS": "A", "BULK": "VSS"},
        "XBUF.XINV1.MP": {"D": "XBUF.MID", "G": "A", "S": "VDD", "B": "VDD"},
        "XBUF.XINV1.MN": {"D": "XBUF.MID", "G": "A", "S": "VSS", "B": "VSS"},
        "XBUF.XINV2.MP": {"D": "Y", "G": "XBUF.MID", "S": "VDD", "B": "VDD"},
        "XBUF.XINV2.MN": {"D": "Y", "G": "XBUF.MID", "S": "VSS", "B": "VSS"},
    }


def test_flatten_of_a_lower_cell_keeps_its_own_ports():
    flat = {d.name: d.nets["D"] for d in schematic.read(CASES / "schematic_levels.spice").flatten("buffer")}
    assert flat == {"XINV1.MP": "MID", "XINV1.MN": "MID", "XINV2.MP": "OUT", "XINV2.MN": "OUT"}


def test_absent_cell_refused():
    with pytest.raises(schematic.SchematicError, match="no cell NOKIT_CELL"):
        schematic.read(CASES / "schematic_levels.spice").cell("nokit_cell")


# inputs that must fail

def test_garbled_case_refused():
    with pytest.raises(schematic.SchematicError, match="line 5: not a cell netlist statement"):
        schematic.read(CASES / "schematic_garbled.spice")


def test_missing_file_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read the schematic netlist"):
        schematic.read(tmp_path / "absent.spice")


def test_binary_file_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b".subckt a X\n\xff\xfe\x00\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="not a text netlist"):
        schematic.read(path)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt in the file"),
    ("* comments only\n", "no .subckt in the file"),
    (".subckt a X\nXM1 X X X X sg13_hv_nmos w=1u l=1u\n", "has no .ends"),
    (".subckt a X\n.ends b\n", ".ends b closes A"),
    (".ends\n", ".ends with no open .subckt"),
    ("XM1 X X X X sg13_hv_nmos w=1u l=1u\n", "instance outside any .subckt"),
    (".subckt a X\nM1 X X X X sg13_hv_nmos w=1u l=1u\n.ends\n", "not a cell netlist statement"),
    (".subckt a X\nC1 X 0 1p\n.ends\n", "not a cell netlist statement"),
    (".subckt a X\n.param w=1u\n.ends\n", "not a cell netlist statement"),
    (".subckt a X\nXM1 X\n.ends\n", "instance line too short"),
    ("+ w=1u\n.subckt a X\n.ends\n", "continuation with no line to continue"),
    (".subckt a X\n.ends\n.end\nXM1 X X X X sg13_hv_nmos w=1u l=1u\n", "text after .end"),
    (".subckt a X\n.ends\n.subckt a X\n.ends\n", "A is defined twice"),
    (".subckt a X\n.subckt b X\n.ends\n.ends\n", ".subckt inside A"),
])
def test_structure_refused(tmp_path, text, message):
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.read(write(tmp_path, text))


@pytest.mark.parametrize("line, message", [
    ("XMN Y A VSS VSS nokit_nmos w=2u l=0.45u", "instantiates NOKIT_NMOS, which is neither a kit device"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u", "sg13_hv_nmos without l"),
    ("XMN Y A VSS VSS sg13_hv_nmos l=0.45u", "sg13_hv_nmos without w"),
    ("XMN Y A VSS sg13_hv_nmos w=2u l=0.45u", "4 terminals, the line gives 3"),
    ("XMN Y A VSS VSS VSS sg13_hv_nmos w=2u l=0.45u", "4 terminals, the line gives 5"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=abc", "l=ABC is not a number"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=", "Expected number"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1.5", "ng=1.5 is not a whole number"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=0", "ng=0 is not a whole number"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u m=2", "m=2; only m=1 is drawn"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u m=0.5", "m=0.5; only m=1 is drawn"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p", "parameters AS are not read"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=-2u l=0.45u", "must both be positive"),
    ("XMN Y A VSS VSS sg13_hv_nm#%)r3[:<1", "which is neither a kit device"),
    ("XR Y A VSS rppd w=1u l=10u b=1", "b=1; only b=0 is drawn"),
    ("XC Y VSS cap_cmim w=4u l=4u ng=2", "parameters NG are not read"),
    ("XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.45u", "INVERTER holds MP more than once"),
])
def test_device_line_refused(tmp_path, line, message):
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.read(write(tmp_path, INVERTER.format(line=line)))


def test_neutral_values_read(tmp_path):
    netlist = schematic.read(write(tmp_path, INVERTER.format(line="XR Y A VSS rppd w=1u l=10u m=1 b=0")))
    assert [d.name for d in netlist.cell("inverter").devices] == ["MP", "R"]


def test_request_out_of_range_names_device(tmp_path):
    netlist = schematic.read(write(tmp_path, INVERTER.format(line="XMN Y A VSS VSS sg13_hv_nmos w=22u l=0.45u")))
    device = {d.name: d for d in netlist.cell("inverter").devices}["MN"]
    with pytest.raises(schematic.SchematicError, match="MN: sg13_hv_nmos finger width=22"):
        device.request()


# stage sizes from a schematic

STAGE = """\
.subckt stage IN OUT VBP VBN VDD VSS
XMPS np VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XMP OUT IN np VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMN OUT IN nn VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMNS nn VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
"""


def test_stage_sizes_from_schematic(tmp_path):
    cell = schematic.read(write(tmp_path, STAGE)).cell("stage")
    assert starved.from_schematic(cell) == starved.sizes((8, 2, 1), (4, 1, 1), (2, 1, 1), (4, 2, 1))


@pytest.mark.parametrize("old, new, message", [
    ("XMP OUT IN np", "XMP OUT np IN", "STAGE.MP connects"),
    ("XMNS nn VBN VSS VSS", "XMNS nn VBP VSS VSS", "STAGE.MNS connects"),
    (".subckt stage IN OUT VBP VBN VDD VSS", ".subckt stage OUT IN VBP VBN VDD VSS", "has ports OUT IN"),
    ("XMN OUT", "XMX OUT", "holds MNS, MP, MPS, MX"),
    ("XMN OUT IN nn VSS sg13_hv_nmos", "XMN OUT IN nn VSS sg13_hv_pmos", "invert_n must be a nmos"),
])
def test_stage_schematic_unlike_layout_refused(tmp_path, old, new, message):
    cell = schematic.read(write(tmp_path, STAGE.replace(old, new))).cell("stage")
    with pytest.raises(ValueError, match=re.escape(message)):
        starved.from_schematic(cell)


def test_stage_with_extra_device_refused(tmp_path):
    text = STAGE.replace(".ends", "XC OUT VSS cap_cmim w=4u l=4u m=1\n.ends")
    with pytest.raises(ValueError, match="holds C, MN, MNS, MP, MPS"):
        starved.from_schematic(schematic.read(write(tmp_path, text)).cell("stage"))


def test_build_without_stage_netlist(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "badtile.build", "--out", str(tmp_path), "stage"], capture_output=True, text=True
    )
    assert done.returncode == 1
    assert f"cannot read the schematic netlist {tmp_path / 'netlist' / 'stage.spice'}" in done.stderr


def test_build_loads_cells_and_block():
    names = {}
    for folder in build.RECIPES:
        names.update(build.load_recipes(folder))
    assert {"stage_m", "stage"} <= set(names)


# xschem cells

@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    return {name: xschem_netlist(XSCHEM_CELLS / f"{name}.sch", out) for name in ("stage", "ring")}


def test_stage_schematic_as_drawn(netlisted):
    cell = schematic.read(netlisted["stage"]).cell("stage")
    assert cell.ports == ["IN", "OUT", "VBP", "VBN", "VDD", "VSS"]
    starved.from_schematic(cell)


def test_ring_schematic(netlisted):
    netlist = schematic.read(netlisted["ring"])
    ring = netlist.cell("ring")
    assert ring.ports == ["VDD", "VSS", "ICTL", "VBP", "N1", "N2", "N3", "N4", "N5"]
    assert [(c.name, c.cell_name) for c in ring.children] == [(f"X{k}", "STAGE") for k in range(1, 6)]
    for k, child in enumerate(ring.children, 1):
        assert child.nets == {"IN": f"G{(k - 2) % 5 + 1}", "OUT": f"N{k}", "VBP": "VBP", "VBN": "ICTL",
                              "VDD": "VDD", "VSS": "VSS"}

    devices = {d.name: d for d in ring.devices}
    assert {f"C{k}": devices[f"C{k}"].nets for k in range(1, 6)} == {
        f"C{k}": {"PLUS": f"N{k}", "MINUS": "VSS"} for k in range(1, 6)}
    assert devices["MND"].nets == {"D": "ICTL", "G": "ICTL", "S": "VSS", "B": "VSS"}
    assert devices["MNM"].nets == {"D": "VBP", "G": "ICTL", "S": "VSS", "B": "VSS"}
    assert devices["MPD"].nets == {"D": "VBP", "G": "VBP", "S": "VDD", "B": "VDD"}
    assert devices["CBN"].nets == {"PLUS": "ICTL", "MINUS": "VSS"}
    assert devices["CBP"].nets == {"PLUS": "VBP", "MINUS": "VDD"}
    assert {f"R{k}": devices[f"R{k}"].nets for k in range(1, 6)} == {
        f"R{k}": {"PLUS": f"N{k}", "MINUS": f"G{k}", "BULK": "VSS"} for k in range(1, 6)}
    assert sorted(devices) == sorted(["MND", "MNM", "MPD", "CBN", "CBP"] + [f"{kind}{k}" for kind in "CR" for k in range(1, 6)])

    # bias diodes and the mirror keep the area that their matching needs
    for name, least in (("MND", 800), ("MNM", 800), ("MPD", 600)):
        assert devices[name].w * devices[name].l >= least, name

    flat = netlist.flatten("ring")
    assert len(flat) == 35
    for device in flat:
        device.request()


def test_ring_netlist_holds_its_subcircuits(netlisted):
    text = netlisted["ring"].read_text().lower()
    assert re.search(r"^\.subckt ring vdd vss ictl vbp n1 n2 n3 n4 n5$", text, re.M)
    assert re.search(r"^\.subckt stage in out vbp vbn vdd vss$", text, re.M)
    assert set(re.findall(r"\sm=(\S+)", text)) == {"1"}
    assert not re.search(r"^x\d+ .* m=", text, re.M)


# a size edited in the schematic reaches the layout

def gate_width(gds, cell_name, length):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{cell_name} not in {gds}"
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV))) & db.Region(
        cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    return round(gates.area() * tech.DBU**2 / length, 3)


def stage_from(schematic_path, out, device_cache):
    xschem_netlist(schematic_path, out / "netlist")
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", out)["stage"]
    devices = device_cache.get(recipe.requests())
    build.build_cell("stage", recipe, devices, out)
    return out / "gds" / "stage.gds", recipe


def test_stage_has_no_wide_line_space(tmp_path, device_cache):
    gds, _ = stage_from(XSCHEM_CELLS / "stage.sch", tmp_path, device_cache)
    layout = db.Layout()
    layout.read(str(gds))
    assert wide_line_places(layout.cell("stage")) == []


def test_width_edited_in_schematic_reaches_layout(tmp_path, device_cache):
    source = (XSCHEM_CELLS / "stage.sch").read_text()
    line = re.search(r"^C \{sg13g2_pr/sg13_hv_nmos\.sym\} .*\{name=MN .*$", source, re.M).group(0)
    width = float(re.search(r" w=([0-9.]+)u", line).group(1))
    length = float(re.search(r" l=([0-9.]+)u", line).group(1))
    fingers = int(re.search(r" ng=(\d+)", line).group(1))
    wider = width + fingers if (width + fingers) / fingers <= 10 else width - fingers
    edited = line.replace(f" w={width:g}u", f" w={wider:g}u")
    assert edited != line

    for folder, text, expected in (("same", source, width), ("edited", source.replace(line, edited), wider)):
        copy = tmp_path / folder / "stage.sch"
        copy.parent.mkdir()
        copy.write_text(text)
        gds, recipe = stage_from(copy, tmp_path / folder / "build", device_cache)
        assert recipe.plan().invert_n.w == expected
        assert gate_width(gds, "stage_mn", length) == pytest.approx(expected, abs=0.001)
        assert gate_width(gds, "stage_mp", recipe.plan().invert_p.l) == pytest.approx(recipe.plan().invert_p.w)


# block cells built from a schematic, for the layout tests

def build_block(cell_name, schematic_path, out, device_cache):
    from badtile import build

    xschem_netlist(schematic_path, out / "netlist")
    recipe = build.load_recipes(ROOT / "blocks" / "ringpair", out)[cell_name]
    build.build_cell(cell_name, recipe, device_cache.get(recipe.requests()), out)
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{cell_name}.gds"))
    return layout, layout.cell(cell_name), recipe


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
