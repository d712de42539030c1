import klayout.db as db
import pytest

from badtile import build, tech
from badtile.magic import Request
from badtile.mirror import Branch, MatchedRows, centroid, cross_coupled, mirror, pattern
from badtile.pair import pair
from conftest import ROOT

UNIT = Request("sg13_hv_pmos", 4, 2, 1)


@pytest.mark.parametrize("counts", [(2, 2, 2), (2, 4), (2, 8), (4, 2), (2, 6, 4), (2, 2)])
def test_every_branch_centred_in_both_orders(counts):
    for order in (counts, counts[::-1]):
        positions = pattern(list(order))
        centre = (len(positions) - 1) / 2
        for index, count in enumerate(order):
            assert positions.count(index) == count
            assert centroid(positions, index) == centre


def test_patterns_spread_the_units():
    assert pattern([2, 8]) == [1, 1, 0, 1, 1, 1, 1, 0, 1, 1]
    assert pattern([2, 2]) == [0, 1, 1, 0]


def moments(upper, lower, index):
    """Sums of x, y, x2, y2 and xy over one branch's units, about the centre of the two rows."""
    sums = [0.0] * 5
    for y, row in ((0.5, upper), (-0.5, lower)):
        for column, branch in enumerate(row):
            if branch != index:
                continue
            x = column - (len(row) - 1) / 2
            for k, value in enumerate((x, y, x * x, y * y, x * y)):
                sums[k] += value
    return sums


def reorder(counts, partners):
    """The same branches listed the other way round."""
    last = len(counts) - 1
    return counts[::-1], tuple(last - partners[last - i] for i in range(len(counts)))


# mirror_1x1 (IN, OUT1, OUT2), a mirror of counts 4, 8, 8, and the pair
@pytest.mark.parametrize("counts, partners", [((4, 4, 4), (0, 2, 1)), ((4, 8, 8), (0, 2, 1)), ((4, 4), (1, 0))])
def test_matched_branches_have_equal_moments_in_both_orders(counts, partners):
    for order, matched in ((counts, partners), reorder(counts, partners)):
        upper, lower = cross_coupled(order, matched)
        for index, partner in enumerate(matched):
            assert upper.count(index) + lower.count(index) == order[index]
            mine, theirs = moments(upper, lower, index), moments(upper, lower, partner)
            assert mine[:2] == [0, 0]
            assert mine == pytest.approx(theirs, abs=1e-12)


def test_mirror_1x1_rows_cross_coupled():
    upper, lower = cross_coupled([4, 4, 4], (0, 2, 1))
    assert upper == [0, 1, 2, 2, 1, 0]
    assert lower == [0, 2, 1, 1, 2, 0]
    # one output of each pair nearer the centre in one row and further out in the other
    assert moments(upper, lower, 1)[2] == moments(upper, lower, 2)[2] == 5


def test_lone_odd_branch_takes_the_centre_column():
    upper, lower = cross_coupled([2, 8], (0, 1))
    assert upper == [1, 1, 0, 1, 1]
    assert lower == upper


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda: mirror((4, 2, 1), [1.5]), "even count"),
        (lambda: mirror((4, 2, 1), [0.3]), "not a whole multiple"),
        (lambda: mirror((4, 2, 1), [0]), "even count"),
        (lambda: mirror((4, 2, 1), [1, 1]), r"IN 1, OUT1 1, OUT2 1\. An odd count a row needs the centre column"),
        (lambda: mirror((4, 2, 1), [0.5, 0.5], input_count=4), r"units in each row: OUT1 1, OUT2 1\. An odd count"),
        (lambda: pair(5, 1, count=2), r"DP 1, DN 1\. An odd count a row needs the centre column"),
        (lambda: cross_coupled([4, 8], (1, 0)), "matched but have 4 and 8 units"),
        (lambda: cross_coupled([4, 4, 4], (1, 2, 0)), "not matched back"),
    ],
)
def test_count_that_cannot_be_drawn(make, message):
    with pytest.raises(ValueError, match=message):
        make()


def test_rows_refuse_mixed_lengths_and_shared_drains():
    with pytest.raises(ValueError, match="one length"):
        MatchedRows((Branch("A", "G", 4, UNIT), Branch("B", "G", 4, Request("sg13_hv_pmos", 4, 3, 1))), "VDD", "VDD")
    with pytest.raises(ValueError, match="drain net of its own"):
        MatchedRows((Branch("A", "G", 4, UNIT), Branch("A", "G", 4, UNIT)), "VDD", "VDD")


def test_mirror_matches_outputs_of_equal_count_in_order():
    assert mirror((4, 2, 1), [1, 1], input_count=4).partners() == (0, 2, 1)
    assert mirror((4, 2, 1), [1, 2, 1, 2], input_count=4).partners() == (0, 3, 4, 1, 2)
    assert mirror((4, 2, 1), [2]).partners() == (0, 1)


def test_output_of_its_own_width_drawn_exactly():
    wide = mirror((4, 2, 1), [1, 1], input_count=4, unit_widths={1: 4.2})
    out = wide.outputs[0]
    assert out.request.w == 4.2 and wide.diode.request.w == 4 and wide.outputs[1].request.w == 4
    netlist = wide.circuit("m").spice()
    assert netlist.count("w=4.2u") == 4 and netlist.count("w=4u") == 8


def reversed_rows(matched):
    _, partners = reorder(matched.counts(), matched.partners)
    return MatchedRows(matched.branches[::-1], matched.source, matched.rail, partners)


@pytest.mark.parametrize("widths", [{}, {1: 6.6}])
def test_geometric_centroids_at_row_centre(device_cache, widths):
    cell_mirror = mirror((6, 2, 1), [1, 1], input_count=4, unit_widths=widths)
    for matched in (cell_mirror.rows, reversed_rows(cell_mirror.rows)):
        layout = db.Layout()
        cell = layout.create_cell("rows")
        halves = matched.draw(layout, cell, "rows", device_cache.get(matched.requests()))
        upper, lower = matched.pattern()
        centres = {}
        for half, order in zip(halves, (upper, lower[::-1])):
            for unit, index in zip(half.units, order):
                centres.setdefault(index, []).append(unit.activ.transformed(half.trans).center())
            assert half.dummies[0].device.request == half.units[0].device.request
            assert half.dummies[1].device.request == half.units[-1].device.request
        for index, points in centres.items():
            assert len(points) == matched.branches[index].count
            # within a nanometre a unit, which the rounding of each box's centre allows
            assert sum(p.x for p in points) == pytest.approx(0, abs=len(points))
            assert sum(p.y for p in points) == pytest.approx(0, abs=len(points))
            partner = matched.partners[index]
            theirs = centres[partner]
            assert sorted(abs(p.x) for p in points) == pytest.approx(sorted(abs(p.x) for p in theirs), abs=1)
            if not widths:
                assert sorted(abs(p.y) for p in points) == pytest.approx(sorted(abs(p.y) for p in theirs), abs=1)


def drawing_layers(layout):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # pin and text shapes name the nets, which the turn exchanges
        if info.datatype not in (2, 25):
            yield index, info


@pytest.mark.parametrize("name", ["mirror_1x1", "pair_l"])
def test_layout_invariant_under_half_turn(tmp_path, device_cache, name):
    recipe = build.load_recipes(ROOT / "cells")[name]
    build.build_cell(name, recipe, device_cache.get(recipe.requests()), tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    centre = top.bbox().center()
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    checked = []
    for index, info in drawing_layers(layout):
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            continue
        difference = shapes ^ shapes.transformed(turn)
        assert difference.is_empty(), f"{name} {info}: not the same turned, at {difference.bbox()}"
        checked.append((info.layer, info.datatype))
    for layer in (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3,
                  tech.VIA3, tech.METAL4):
        assert tuple(layer) in checked, f"{name}: nothing on {layer.name}"


def test_pair_rows_cross_coupled():
    netlist = pair(5, 1).circuit("p").spice().splitlines()
    gates = [line.split()[2] for line in netlist if line.startswith("XM")]
    assert gates == ["INP", "INN", "INN", "INP", "INN", "INP", "INP", "INN"]
