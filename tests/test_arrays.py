import re

import klayout.db as db
import pytest

from badtile import build, tech
from badtile.arrays import Capacitor, CapacitorArray, Resistor, ResistorArray
from badtile.magic import Request
from conftest import ROOT
from test_matched_benches import run_bench, values

RECIPES = build.load_recipes(ROOT / "cells")
POLYRES = (128, 0)


def built(tmp_path, device_cache, name):
    recipe = RECIPES[name]
    build.build_cell(name, recipe, device_cache.get(recipe.requests()), tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def flat(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer)))


def test_series_chain_alternates_ends():
    array = ResistorArray(Request("rppd", 1, 10), (Resistor("A1", "A2", 4), Resistor("B1", "B2", 2, "parallel")))
    series, parallel = array.chains()
    assert series == [("A1", "A1_1"), ("A1_2", "A1_1"), ("A1_2", "A1_3"), ("A2", "A1_3")]
    assert parallel == [("B1", "B2"), ("B1", "B2")]


def test_nominal_ratios_from_squares():
    unit = Request("rppd", 1, 20)
    assert ResistorArray(unit, (Resistor("A1", "A2", 2, "parallel"), Resistor("B1", "B2", 2))).ratio() == 4
    assert ResistorArray(unit, (Resistor("A1", "A2", 2), Resistor("B1", "B2", 30))).ratio() == 15


@pytest.mark.parametrize("count, joined, message", [(3, "series", "even count"), (2, "ladder", "series or parallel")])
def test_resistor_the_array_cannot_draw(count, joined, message):
    with pytest.raises(ValueError, match=message):
        Resistor("A1", "A2", count, joined)


def test_capacitor_array_refuses_odd_counts_and_wrong_kinds():
    with pytest.raises(ValueError, match="even count"):
        Capacitor("TA", 3)
    with pytest.raises(ValueError, match="made of cap_cmim"):
        CapacitorArray(Request("rppd", 1, 10), (Capacitor("TA", 2), Capacitor("TB", 2)))


@pytest.mark.parametrize("name", ["res_pair_s", "res_pair_m", "res_pair_l", "dev_rppd_narrow", "dev_rppd_wide"])
def test_extblock_on_every_rppd(tmp_path, device_cache, name):
    _, top = built(tmp_path, device_cache, name)
    bodies = flat(top, POLYRES).merged()
    assert bodies.count() >= 1
    uncovered = bodies - flat(top, tech.EXTBLOCK)
    assert uncovered.is_empty(), f"{name}: rppd body outside EXTBlock at {uncovered}"


@pytest.mark.parametrize("name", ["res_pair_s", "res_pair_m", "res_pair_l"])
def test_resistor_ratio_from_drawn_geometry(tmp_path, device_cache, name):
    # squares of each unit from its drawn PolyRes body, joined as the drawn netlist says
    _, top = built(tmp_path, device_cache, name)
    recipe = RECIPES[name]
    units = [polygon.bbox() for polygon in flat(top, POLYRES).merged().each()]
    squares = {box.height() / box.width() for box in units}
    assert len(squares) == 1
    unit = squares.pop()
    assert len(units) == sum(r.count for r in recipe.resistors) + 2
    drawn = [unit * r.count if r.joined == "series" else unit / r.count for r in recipe.resistors]
    assert drawn[1] / drawn[0] == pytest.approx(recipe.ratio(), rel=1e-9)


@pytest.mark.parametrize("name", ["cap_pair_s", "cap_pair_m", "cap_pair_l"])
def test_capacitor_ratio_from_drawn_geometry(tmp_path, device_cache, name):
    # MIM under each top-plate net, 1.5 fF/um2 and 0.04 fF/um of edge (the kit's cap_cmim model)
    layout, top = built(tmp_path, device_cache, name)
    recipe = RECIPES[name]
    plates = flat(top, tech.TOPMETAL1).merged()
    mims = flat(top, tech.MIM).merged()
    capacitance = {}
    for text in top.shapes(layout.layer(*tech.TOPMETAL1_TEXT)).each():
        point = db.Region(db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
        net = plates.interacting(point)
        under = mims.interacting(net)
        capacitance[text.text_string] = sum(1.5 * p.area() * 1e-6 + 0.04 * p.perimeter() * 1e-3 for p in under.each())
    first, second = (c.top for c in recipe.capacitors)
    assert capacitance[second] / capacitance[first] == pytest.approx(recipe.ratio(), rel=1e-9)
    assert capacitance[first] > 50


def bench_ratios(bench):
    netlist = (ROOT / "build" / "benches" / f"{bench}.spice").read_text()
    return [float(k) for k in re.findall(r"let ratio_error_pct = 100\*abs\(\w+/\((\d+)\*", netlist)]


def test_bench_ratios_follow_the_recipes():
    assert bench_ratios("resistors") == [RECIPES[f"res_pair_{s}"].ratio() for s in "sml"]
    assert bench_ratios("capacitors") == [RECIPES[f"cap_pair_{s}"].ratio() for s in "sml"]


def test_resistor_bench_arithmetic(tmp_path):
    # B of res_pair_m 0.502 % above four times A: just past the 0.5 % limit; B of res_pair_l 0.6 % below
    stand_ins = "".join(
        f".subckt res_pair_{size} A1 A2 B1 B2 VSS\nra A1 A2 {ra}\nrb B1 B2 {rb}\n.ends\n"
        for size, ra, rb in (("s", "5k", "10k"), ("m", "10k", "40.2008k"), ("l", "16k", "238.56k"))
    )
    errors = values(run_bench(tmp_path, "resistors", stand_ins), "ratio_error_pct")
    assert errors == pytest.approx([0.0, 0.502, 0.6], abs=1e-6)


def test_capacitor_bench_arithmetic(tmp_path):
    # a 1 GOhm leak across a cap must not read as capacitance; cap_pair_s 0.502 % off, cap_pair_l 0.6 % low
    stand_ins = (
        ".subckt cap_pair_s TA TB COM\nca TA COM 60f\ncb TB COM 60.3012f\n.ends\n"
        ".subckt cap_pair_m TA TB COM\nca TA COM 130f\ncb TB COM 260f\nrleak TB COM 1G\n.ends\n"
        ".subckt cap_pair_l TA TB COM\nca TA COM 600f\ncb TB COM 1789.2f\n.ends\n"
    )
    errors = values(run_bench(tmp_path, "capacitors", stand_ins), "ratio_error_pct")
    assert errors == pytest.approx([0.502, 0.0, 0.6], abs=1e-4)


@pytest.mark.parametrize("counts", [(2, 2), (2, 4), (2, 6), (6, 2), (4, 2)])
def test_clustered_pattern_is_common_centroid(counts):
    from badtile.arrays import clustered
    from badtile.mirror import centroid

    positions = clustered(list(counts))
    centre = (len(positions) - 1) / 2
    for index, count in enumerate(counts):
        assert positions.count(index) == count
        assert centroid(positions, index) == centre
    smaller = min(range(2), key=lambda i: (counts[i], i))
    middle = len(positions) // 2
    assert positions[middle - 1] == positions[middle] == smaller


def test_bus_length_per_unit_equal_in_both_orders():
    from badtile.arrays import bus_lengths

    # units at 0, 10, 20, 30 and 40 ... : the outer net spans 70 over 6 units, the inner one 10 over 2
    inner, outer = [30000, 40000], [0, 10000, 20000, 50000, 60000, 70000]
    for order in ((inner, outer), (outer, inner)):
        lengths = bus_lengths(list(order))
        per_unit = [length / len(xs) for length, xs in zip(lengths, order)]
        assert per_unit[0] == pytest.approx(per_unit[1], abs=5)
        assert all(length >= max(xs) - min(xs) for length, xs in zip(lengths, order))


@pytest.mark.parametrize("first, second", [("10.06k", "240.48k"), ("10.02k", "241.44k")])
def test_resistor_bench_each_cell_in_both_orders(tmp_path, first, second):
    # res_pair_s 0.6 % or 0.2 % off its ratio of 2, res_pair_l 0.2 % or 0.6 % off its ratio of 15
    stand_ins = (
        f".subckt res_pair_s A1 A2 B1 B2 VSS\nra A1 A2 5k\nrb B1 B2 {first}\n.ends\n"
        ".subckt res_pair_m A1 A2 B1 B2 VSS\nra A1 A2 10k\nrb B1 B2 40k\n.ends\n"
        f".subckt res_pair_l A1 A2 B1 B2 VSS\nra A1 A2 16k\nrb B1 B2 {second}\n.ends\n"
    )
    errors = values(run_bench(tmp_path, "resistors", stand_ins), "ratio_error_pct")
    expected = [0.6, 0.0, 0.2] if first == "10.06k" else [0.2, 0.0, 0.6]
    assert errors == pytest.approx(expected, abs=1e-6)
    assert max(errors) == pytest.approx(0.6, abs=1e-6)
