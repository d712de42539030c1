import re

import klayout.db as db
import pytest

from badtile import build, rings, tech
from badtile.arrays import Capacitor, CapacitorArray, Resistor, ResistorArray
from badtile.magic import Request
from conftest import ROOT
from test_matched_benches import run_bench, values

RECIPES = build.load_recipes(ROOT / "cells")
POLYRES = (128, 0)
CAP_CELLS = ["cap_pair_s", "cap_pair_m", "cap_pair_l"]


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


def test_capacitor_array_dummies_between_core_units_on_vss():
    recipe = RECIPES["cap_pair_m"]
    assert recipe.columns() == [None, 1, None, 1, None, 0, None, 0, None, 1, None, 1, None]
    circuit = recipe.circuit("cap_pair_m")
    assert circuit.ports == ["TA", "TB", "COM", "VSS"]
    dummies = [each for each in circuit.instances if each.name.startswith("D")]
    core = [each for each in circuit.instances if each.name.startswith("C")]
    assert len(dummies) == 7 and all(each.nets == {"plus": "VSS", "minus": "VSS"} for each in dummies)
    assert [each.nets["plus"] for each in core] == ["TB", "TB", "TA", "TA", "TB", "TB"]
    assert {each.nets["minus"] for each in core} == {"COM"}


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


def side_halo():
    """Magic's sidewall halo in dbu, from the kit's extraction rules."""
    text = (tech.pdk_root() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    halos = set(re.findall(r"^\s*sidehalo\s+(\S+)", text, re.M))
    assert len(halos) == 1, f"the kit's extraction styles give sidehalo {halos or 'nowhere'}"
    return tech.to_dbu(float(halos.pop()))


def top_metal_nets(layout, top):
    """TopMetal1 of each net labelled on it, and the rest of TopMetal1 as VSS."""
    metal = flat(top, tech.TOPMETAL1).merged()
    nets = {}
    for text in top.shapes(layout.layer(*tech.TOPMETAL1_TEXT)).each():
        point = db.Region(db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
        nets[text.text_string] = metal.interacting(point)
    labelled = db.Region()
    for region in nets.values():
        labelled += region
    nets["VSS"] = metal.not_interacting(labelled)
    return nets


def lanes(plate, halo):
    """Strips beside each edge of a box, `halo` deep, with the side that faces the box."""
    return [
        (db.Box(plate.left - halo, plate.bottom, plate.left, plate.top), "left"),
        (db.Box(plate.right, plate.bottom, plate.right + halo, plate.top), "right"),
        (db.Box(plate.left, plate.bottom - halo, plate.right, plate.bottom), "bottom"),
        (db.Box(plate.left, plate.top, plate.right, plate.top + halo), "top"),
    ]


def between(plate, piece, side):
    """The box between a plate and a piece beside it, over the length where they face each other."""
    if side in ("left", "right"):
        left, right = (piece.right, plate.left) if side == "left" else (plate.right, piece.left)
        return db.Box(left, max(plate.bottom, piece.bottom), right, min(plate.top, piece.top))
    bottom, top = (piece.top, plate.bottom) if side == "bottom" else (plate.top, piece.bottom)
    return db.Box(max(plate.left, piece.left), bottom, min(plate.right, piece.right), top)


def unshielded(metal, plates, shield, halo):
    """Pieces of `metal` within `halo` of a plate with no `shield` metal across the whole gap between them."""
    found = []
    for plate in plates:
        for lane, side in lanes(plate, halo):
            for piece in (metal & db.Region(lane)).each():
                gap = between(plate, piece.bbox(), side)
                if gap.width() <= 0 or gap.height() <= 0:
                    found.append((plate, piece.bbox()))
                    continue
                # each piece of shield in the gap blocks the whole gap across its own width
                blocked = db.Region()
                for block in (shield & db.Region(gap)).each():
                    box = block.bbox()
                    if side in ("left", "right"):
                        blocked.insert(db.Box(gap.left, box.bottom, gap.right, box.top))
                    else:
                        blocked.insert(db.Box(box.left, gap.bottom, box.right, gap.top))
                if not (db.Region(gap) - blocked).is_empty():
                    found.append((plate, piece.bbox()))
    return found


def depth(gap, side):
    return gap.width() if side in ("left", "right") else gap.height()


def dummy_facing_edges(units, dummies, halo):
    """For each unit, how many of its edges have a dummy as the nearest unit within `halo`."""
    counts = []
    for unit in units:
        count = 0
        for lane, side in lanes(unit, halo):
            facing = [other for other in units + dummies if other != unit and other.overlaps(lane)]
            if facing:
                count += min(facing, key=lambda other: depth(between(unit, other, side), side)) in dummies
        counts.append(count)
    return counts


def drawn_units(layout, top):
    """MIM of each top-plate net: TA, TB and the dummies under VSS."""
    nets = top_metal_nets(layout, top)
    mims = flat(top, tech.MIM).merged()
    return nets, {net: [polygon.bbox() for polygon in mims.interacting(metal).each()] for net, metal in nets.items()}


@pytest.mark.parametrize("name", CAP_CELLS)
def test_capacitor_array_ring_closed(tmp_path, device_cache, name):
    built(tmp_path, device_cache, name)
    frames, problems = rings.check(tmp_path / "gds" / f"{name}.gds")
    assert problems == []
    assert [(frame["kind"], frame["net"]) for frame in frames] == [("ptap", "VSS")]


@pytest.mark.parametrize("name", CAP_CELLS)
def test_dummy_facing_edges_equal_per_unit(tmp_path, device_cache, name):
    layout, top = built(tmp_path, device_cache, name)
    _, units = drawn_units(layout, top)
    recipe = RECIPES[name]
    assert [len(units[c.top]) for c in recipe.capacitors] == recipe.counts()
    assert len(units["VSS"]) == sum(recipe.counts()) + 1
    halo = side_halo()
    per_unit = [sum(dummy_facing_edges(units[c.top], units["VSS"], halo)) / c.count for c in recipe.capacitors]
    assert per_unit[0] == per_unit[1] == 2


@pytest.mark.parametrize("name", CAP_CELLS)
def test_no_top_plate_net_faces_the_other_plates_unshielded(tmp_path, device_cache, name):
    layout, top = built(tmp_path, device_cache, name)
    nets, units = drawn_units(layout, top)
    first, second = (c.top for c in RECIPES[name].capacitors)
    halo = side_halo()
    assert unshielded(nets[first], units[second], nets["VSS"], halo) == []
    assert unshielded(nets[second], units[first], nets["VSS"], halo) == []


@pytest.mark.parametrize("distance, cover, caught", [(7995, 0, True), (8000, 0, False), (4000, 2000, False), (4000, 1000, True)])
def test_unshielded_metal_found_within_the_halo(distance, cover, caught):
    # a 2 um plate and a bar above it, with a shield across `cover` of the plate's width
    plate = db.Box(0, 0, 2000, 2000)
    metal = db.Region(db.Box(-1000, 2000 + distance, 3000, 4000 + distance))
    shield = db.Region(db.Box(0, 2500, cover, 3000)) if cover else db.Region()
    assert bool(unshielded(metal, [plate], shield, 8000)) == caught


def test_dummy_facing_edges_counts_the_nearest_unit():
    # a unit with a dummy on its left, another unit nearer than the dummy on its right, and a dummy below
    unit, other = db.Box(0, 0, 1000, 1000), db.Box(2000, 0, 3000, 1000)
    dummies = [db.Box(-2000, 0, -1000, 1000), db.Box(4000, 0, 5000, 1000), db.Box(0, -9500, 1000, -8500), db.Box(0, -3000, 1000, -2000)]
    assert dummy_facing_edges([unit, other], dummies, 8000) == [2, 1]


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


NOMINAL_CAPS = {"s": ("60f", "60f"), "m": ("130f", "260f"), "l": ("600f", "1800f")}
CAP_FIGURES = [f"cap_pair_{size}_{name}_ff" for size in "sml" for name in ("ca", "cb", "cab")]


def cap_stand_ins(**cells):
    """Ideal stand-ins of the three capacitor cells; a cell given as (ca, cb, more lines) replaces the nominal one."""
    text = ""
    for size in "sml":
        ca, cb, more = cells.get(size, (*NOMINAL_CAPS[size], ""))
        text += f".subckt cap_pair_{size} TA TB COM VSS\nca TA COM {ca}\ncb TB COM {cb}\n{more}.ends\n"
    return text


def capacitor_figures(tmp_path, stand_ins):
    """Every figure of the capacitor bench, each of which must be printed: ngspice exits 0 after a failed line."""
    log = run_bench(tmp_path, "capacitors", stand_ins)
    figures = {name: values(log, name) for name in ["ratio_error_pct", "coupling_pct"] + CAP_FIGURES}
    for name, printed in figures.items():
        assert len(printed) == (3 if name.endswith("_pct") else 1), f"{name} printed {len(printed)} times"
    return figures


def test_capacitor_bench_arithmetic(tmp_path):
    # cap_pair_s 0.502 % off, cap_pair_l 0.6 % low, and no coupling in any cell
    stand_ins = cap_stand_ins(s=("60f", "60.3012f", ""), l=("600f", "1789.2f", ""))
    figures = capacitor_figures(tmp_path, stand_ins)
    assert figures["ratio_error_pct"] == pytest.approx([0.502, 0.0, 0.6], abs=1e-4)
    assert figures["coupling_pct"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_capacitor_coupling_just_past_the_limit(tmp_path):
    # 0.3012 fF is 0.502 % of 60 fF, just past the 0.5 % limit; 2.988 fF is 0.498 % of 600 fF
    stand_ins = cap_stand_ins(s=("60f", "60f", "cab TA TB 0.3012f\n"), l=("600f", "1800f", "cab TA TB 2.988f\n"))
    figures = capacitor_figures(tmp_path, stand_ins)
    assert figures["coupling_pct"] == pytest.approx([0.502, 0.0, 0.498], abs=1e-6)
    assert figures["cap_pair_s_cab_ff"] == pytest.approx([0.3012], abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("smaller", ["first", "second"])
def test_capacitor_coupling_against_the_smaller_in_both_orders(tmp_path, smaller):
    # 0.6024 fF is 0.502 % of 120 fF and 0.251 % of 240 fF, so the figure must take the smaller capacitor
    pair = ("120f", "240f") if smaller == "first" else ("240f", "120f")
    stand_ins = cap_stand_ins(s=(*pair, "cab TA TB 0.6024f\n"))
    figures = capacitor_figures(tmp_path, stand_ins)
    assert figures["coupling_pct"] == pytest.approx([0.502, 0.0, 0.0], abs=1e-6)
    assert figures["ratio_error_pct"][0] == pytest.approx(100.0 if smaller == "first" else 50.0, abs=1e-6)


def test_capacitor_ratio_with_coupling_present(tmp_path):
    # TA of cap_pair_m draws 130 + 0.5 fF with TA driven and TB draws 260.65 + 0.5 fF with TB driven; less
    # the 0.5 fF between them, 260.65 / (2 * 130) - 1 = 0.25 %, where the plates' draws would give
    # 261.15 / (2 * 130.5) - 1 = 0.0575 %; the coupling is 0.5 / 130 = 0.384615 %
    stand_ins = cap_stand_ins(m=("130f", "260.65f", "cab TA TB 0.5f\n"))
    figures = capacitor_figures(tmp_path, stand_ins)
    assert figures["ratio_error_pct"] == pytest.approx([0.0, 0.25, 0.0], abs=1e-6)
    assert figures["coupling_pct"] == pytest.approx([0.0, 0.384615, 0.0], abs=1e-6)
    assert [figures[f"cap_pair_m_{name}_ff"][0] for name in ("ca", "cb", "cab")] == pytest.approx([130, 260.65, 0.5])


def test_capacitor_leak_reads_as_neither_capacitance_nor_coupling(tmp_path):
    # 1 MOhm conducts 1 uS, more than the 0.38 uS of 60 fF at 1 MHz
    leaks = "rab TA TB 1Meg\nrbc TB COM 1Meg\nrav TA VSS 1Meg\n"
    figures = capacitor_figures(tmp_path, cap_stand_ins(s=("60f", "60f", leaks)))
    assert [figures[f"cap_pair_s_{name}_ff"][0] for name in ("ca", "cb", "cab")] == pytest.approx([60, 60, 0], abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)
    assert figures["coupling_pct"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)


def test_capacitor_bench_open_plate_fails_both_rows(tmp_path):
    # with no capacitor on TB, the coupling divides by zero, and that line fails without stopping ngspice
    stand_ins = cap_stand_ins().replace("cb TB COM 60f\n", "rb TB COM 1Meg\n")
    log = run_bench(tmp_path, "capacitors", stand_ins)
    assert values(log, "ratio_error_pct")[0] == pytest.approx(100)
    assert values(log, "coupling_pct")[0] == pytest.approx(100)


def test_capacitor_bench_missing_cell_fails(tmp_path):
    stand_ins = cap_stand_ins().replace(".subckt cap_pair_m", ".subckt cap_pair_x")
    with pytest.raises(AssertionError):
        run_bench(tmp_path, "capacitors", stand_ins)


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


def test_bus_length_covers_the_margin_in_both_orders():
    from badtile.arrays import bus_lengths

    # 4.92 um of margin: the outer net needs (70 + 4.92) / 6 a unit, the inner one (10 + 4.92) / 2
    inner, outer = [30000, 40000], [0, 10000, 20000, 50000, 60000, 70000]
    for order in ((inner, outer), (outer, inner)):
        lengths = bus_lengths(list(order), 4920)
        assert sorted(lengths) == [24980, 74920]
        assert all(length >= max(xs) - min(xs) + 4920 for length, xs in zip(lengths, order))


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
