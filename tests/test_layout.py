import json

import klayout.db as db
import pytest

from badtile import build, guard, rings, route, tech
from badtile.arrays import CapacitorArray
from badtile.device import import_cell, wrap
from badtile.magic import Request
from badtile.testcells import PassiveCell
from conftest import wide_line_places, wide_line_spaces


@pytest.fixture(scope="module")
def built(tmp_path_factory, device_cache):
    out = tmp_path_factory.mktemp("build")
    recipes = build.load_recipes(build.ROOT / "cells")
    devices = device_cache.get([r for recipe in recipes.values() for r in recipe.requests()])
    for name, recipe in recipes.items():
        build.build_cell(name, recipe, devices, out)
    return out, recipes


def flat_region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def read_built(out, name):
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def test_every_shape_on_grid(built):
    out, names = built
    for name in names:
        layout, top = read_built(out, name)
        for index in layout.layer_indexes():
            for shape in top.begin_shapes_rec(index).each():
                box = shape.shape().bbox().transformed(shape.trans())
                for value in (box.left, box.bottom, box.right, box.top):
                    assert value % tech.GRID == 0, f"{name} layer {layout.get_info(index)} at {box}"


def bars(lower, upper, space, run, joined=False):
    """Two bars `lower` and `upper` nm tall, `space` apart over `run` nm, joined at their left end if asked."""
    shapes = db.Region(db.Box(0, 0, run, lower))
    shapes.insert(db.Box(0, lower + space, run, lower + space + upper))
    if joined:
        shapes.insert(db.Box(-500, 0, 0, lower + space + upper))
    return shapes


# each line wide or exactly the rule's width, the space under or at the rule, the run longer than or at the rule's
@pytest.mark.parametrize("rule", ["M1.e", "M1.f", "Mn.e", "Mn.f"])
@pytest.mark.parametrize("lower, upper, space, run, joined, found", [
    ("wide", "wide", "under", "long", True, True),
    ("wide", "wide", "at", "long", True, False),
    ("wide", "wide", "under", "long", False, True),
    ("wide", "wide", "at", "long", False, False),
    ("wide", "wide", "under", "at", False, False),
    ("at", "at", "under", "long", False, False),
    ("wide", "at", "under", "long", False, True),
    ("at", "wide", "under", "long", False, True),
])
def test_wide_line_space_found_just_past_each_limit(rule, lower, upper, space, run, joined, found):
    width, gap, length = tech.rule(f"{rule}_w"), tech.rule(rule), tech.rule(f"{rule}_cr")
    heights = {"wide": width + 10, "at": width}
    shapes = bars(heights[lower], heights[upper], gap - 5 if space == "under" else gap,
                  length + 10 if run == "long" else length, joined)
    assert bool(wide_line_spaces(shapes, rule)) == found


def test_wide_line_spaces_of_an_empty_cell_refused():
    layout = db.Layout()
    with pytest.raises(AssertionError, match="holds no metal"):
        wide_line_places(layout.create_cell("empty"))


def test_no_wide_line_space_in_a_test_cell(built):
    out, names = built
    for name in names:
        _, top = read_built(out, name)
        assert wide_line_places(top) == [], name


def test_vias_enclosed_by_both_metals(built):
    out, names = built
    for name in names:
        layout, top = read_built(out, name)
        for level, cut in enumerate(tech.VIAS):
            vias = flat_region(top, cut)
            for metal in (tech.METALS[level], tech.METALS[level + 1]):
                outside = vias - flat_region(top, metal)
                assert outside.is_empty(), f"{name}: {cut.name} not inside {metal.name} at {outside}"


def test_every_port_labelled_on_metal(built):
    out, names = built
    for name in names:
        layout, top = read_built(out, name)
        labels = {}
        for metal in tech.TEXTS:
            for shape in top.shapes(layout.layer(*tech.TEXTS[metal])).each():
                point = db.Point(shape.text.x, shape.text.y)
                metal_there = flat_region(top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
                assert not metal_there.is_empty(), f"{name}: label {shape.text_string} is not over {metal.name}"
                labels[shape.text_string] = metal
        assert sorted(labels) == sorted(names[name].circuit(name).ports), name


def test_ring_record_beside_gds(built):
    out, names = built
    for name in names:
        record = json.loads((out / "gds" / f"{name}.rings.json").read_text())
        assert record["cell"] == name
        # a lone MIM device has no diffusion to tie, so it has no ring; a capacitor array has its VSS ring
        lone_mim = isinstance(names[name], PassiveCell) and names[name].request.kind == "cap_cmim"
        assert bool(record["rings"]) != lone_mim, name
        if isinstance(names[name], CapacitorArray):
            assert [(ring["kind"], ring["net"]) for ring in record["rings"]] == [("ptap", "VSS")]
        if name.startswith("stage"):
            assert [ring["kind"] for ring in record["rings"]] == ["ntap", "ptap"]
            assert [ring["net"] for ring in record["rings"]] == ["VDD", "VSS"]
        assert rings.check(out / "gds" / f"{name}.gds")[1] == []


def test_terminals_where_drawn(device_cache):
    request = Request("sg13_hv_nmos", 6, 1, 3)
    layout = db.Layout()
    cell_name, gds = device_cache.get([request])[request]
    device = wrap(layout, request, import_cell(layout, gds, cell_name), "wrapped")
    metal1 = flat_region(device.cell, tech.METAL1)
    strips = device.strips
    assert len(strips) == 4

    gate_layer, gate = device.terminals["G"]
    source_layer, source = device.terminals["S"]
    drain_layer, drain = device.terminals["D"]
    assert (gate_layer, source_layer, drain_layer) == (tech.METAL1, tech.METAL1, tech.METAL2)
    assert gate.bottom > device.activ.top and source.top < device.activ.bottom

    # sources (odd strips) reach the source strap on Metal1, drains (even strips) do not
    for index, strip in enumerate(strips):
        piece = metal1.interacting(db.Region(strip)).merged()
        touches_source = not piece.interacting(db.Region(source)).is_empty()
        assert touches_source == (index % 2 == 1)

    vias = flat_region(device.cell, tech.VIA1)
    for index, strip in enumerate(strips):
        assert (not vias.interacting(db.Region(strip)).is_empty()) == (index % 2 == 0)
    assert (vias - db.Region(drain)).is_empty()


def test_wire_refuses_diagonal():
    layout = db.Layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        route.wire(cell, tech.METAL2, (0, 0), (100, 100))


def test_via_refuses_off_grid():
    layout = db.Layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match="off the 5 dbu grid"):
        route.via(cell, tech.VIA1, 3, 0)


def test_turned_view_draws_turned():
    layout = db.Layout()
    cell = layout.create_cell("top")
    view = route.Turned(cell, db.Trans.R180)
    local = route.box(view, tech.METAL2, 100, 200, 400, 900)
    assert local == db.Box(100, 200, 400, 900)
    assert [shape.box for shape in cell.shapes(layout.layer(*tech.METAL2)).each()] == [db.Box(-400, -900, -100, -200)]


def test_ring_tie_to_each_side():
    layout = db.Layout()
    cell = layout.create_cell("top")
    outer = db.Box(-5000, -4000, 5000, 4000)
    pad = db.Box(-1000, -200, 1000, 200)
    assert guard.tie(cell, pad, outer, "left", 360) == db.Box(-4820, -200, 1000, 200)
    assert guard.tie(cell, pad, outer, "right", 360) == db.Box(-1000, -200, 4820, 200)
    with pytest.raises(ValueError, match="not 'middle'"):
        guard.tie(cell, pad, outer, "middle")


def metal_nets(layout, top):
    """Connectivity of Metal1 to Metal4 through their vias, as KLayout's netlist extractor sees it."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [l2n.make_layer(layout.layer(*m), m.name) for m in tech.METALS]
    vias = [l2n.make_layer(layout.layer(*v), v.name) for v in tech.VIAS]
    for level, metal in enumerate(metals):
        l2n.connect(metal)
        if level < len(vias):
            l2n.connect(vias[level])
            l2n.connect(metal, vias[level])
            l2n.connect(vias[level], metals[level + 1])
    l2n.extract_netlist()
    return l2n, metals


@pytest.mark.parametrize("name", ["route_m2", "route_m3", "route_m4"])
def test_route_joins_drain_to_gate(built, name):
    out, recipes = built
    layout, top = read_built(out, name)
    l2n, metals = metal_nets(layout, top)

    # the route cell places MA first and MB second, each a wrapped device instance
    instances = sorted(top.each_inst(), key=lambda inst: inst.trans.disp.x)
    first, second = instances[0], instances[1]
    device = first.cell
    drain = [s.box for s in device.shapes(layout.layer(*tech.METAL2)).each()][0].transformed(first.trans)
    gate = max((s.box for s in device.shapes(layout.layer(*tech.METAL1)).each()), key=lambda b: b.top).transformed(second.trans)
    first_gate = max((s.box for s in device.shapes(layout.layer(*tech.METAL1)).each()), key=lambda b: b.top).transformed(first.trans)

    net_drain = l2n.probe_net(metals[1], drain.center())
    net_gate = l2n.probe_net(metals[0], gate.center())
    net_input = l2n.probe_net(metals[0], first_gate.center())
    assert net_drain is not None and net_gate is not None
    assert net_drain.cluster_id == net_gate.cluster_id
    assert net_input.cluster_id != net_drain.cluster_id
    assert recipes[name].length > 0


def test_ring_check_catches_a_segment_cut_from_a_built_stage(built, tmp_path):
    import shutil

    out, _ = built
    layout, top = read_built(out, "stage_m")
    record = json.loads((out / "gds" / "stage_m.rings.json").read_text())
    ptap = [ring for ring in record["rings"] if ring["kind"] == "ptap"][0]
    outer = db.Box(*(tech.to_dbu(v) for v in ptap["outer"]))
    width = tech.to_dbu(ptap["width"])
    right = db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width)

    # a copy of the stage with the right side of its ptap ring gone from Activ only
    activ = top.shapes(layout.layer(*tech.ACTIV))
    kept = db.Region(activ) - db.Region(right)
    activ.clear()
    activ.insert(kept)
    layout.write(str(tmp_path / "stage_m.gds"))
    shutil.copy(out / "gds" / "stage_m.rings.json", tmp_path / "stage_m.rings.json")

    _, problems = rings.check(tmp_path / "stage_m.gds")
    assert len(problems) == 1
    assert problems[0].startswith("stage_m: ptap ring VSS") and "Activ is open" in problems[0]
    assert rings.check(out / "gds" / "stage_m.gds")[1] == []


@pytest.mark.parametrize("name", ["stage_s", "stage_m", "stage_l"])
def test_stage_ptap_between_nmos_and_well(built, name):
    out, _ = built
    layout, top = read_built(out, name)
    activ, implant, well = (flat_region(top, layer) for layer in (tech.ACTIV, tech.PSD, tech.NWELL))
    nmos = (activ - implant - well).merged()
    ptap = (activ & implant) - well
    well_bottom = min(piece.bbox().bottom for piece in well.each())
    assert nmos.count() >= 2
    for device in nmos.each():
        box = device.bbox()
        column = db.Region(db.Box(box.left, box.top, box.right, well_bottom))
        bars = (column & ptap).merged()
        assert any(bar.bbox().width() == box.width() for bar in bars.each()), f"{name}: no ptap above nmos at {box}"
