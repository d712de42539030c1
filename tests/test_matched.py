import klayout.db as db
import pytest

from badtile.magic import Request
from badtile.mirror import Branch, MatchedRow, centroid, mirror, pattern
from badtile.pair import pair

UNIT = Request("sg13_hv_pmos", 4, 2, 1)


def branches(*counts):
    return [Branch(f"D{i}", "G", count, UNIT) for i, count in enumerate(counts)]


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


@pytest.mark.parametrize("ratios, message", [([1.5], "even count"), ([0.3], "not a whole multiple"), ([0], "even count")])
def test_ratio_that_cannot_be_drawn(ratios, message):
    with pytest.raises(ValueError, match=message):
        mirror((4, 2, 1), ratios)


def test_row_refuses_mixed_lengths_and_shared_drains():
    with pytest.raises(ValueError, match="one length"):
        MatchedRow((Branch("A", "G", 2, UNIT), Branch("B", "G", 2, Request("sg13_hv_pmos", 4, 3, 1))), "VDD", "VDD")
    with pytest.raises(ValueError, match="drain net of its own"):
        MatchedRow((Branch("A", "G", 2, UNIT), Branch("A", "G", 2, UNIT)), "VDD", "VDD")


def test_output_of_its_own_width_drawn_exactly():
    wide = mirror((4, 2, 1), [1], unit_widths={1: 4.2})
    out = wide.outputs[0]
    assert out.request.w == 4.2 and wide.diode.request.w == 4
    netlist = wide.circuit("m").spice()
    assert netlist.count("w=4.2u") == 2 and netlist.count("w=4u") == 2


@pytest.mark.parametrize("widths", [{}, {1: 6.6}])
def test_geometric_centroids_at_row_centre(device_cache, widths):
    cell_mirror = mirror((6, 2, 1), [1, 2], unit_widths=widths)
    for row in (cell_mirror.row, MatchedRow(cell_mirror.row.branches[::-1], "VDD", "VDD")):
        layout = db.Layout()
        cell = layout.create_cell("row")
        devices = device_cache.get(row.requests())
        placed, dummies, _, _, _ = row.draw(layout, cell, "row", devices)
        units = placed[1:-1]
        centre = (units[0].body.left + units[-1].body.right) / 2
        for index in range(len(row.branches)):
            mine = [u.body.center().x for u, b in zip(units, pattern(row.counts())) if b == index]
            assert sum(mine) / len(mine) == pytest.approx(centre, abs=1)
        assert dummies[0].device.request == units[0].device.request
        assert dummies[1].device.request == units[-1].device.request


def test_pair_is_abba():
    netlist = pair(5, 1).circuit("p").spice().splitlines()
    gates = [line.split()[2] for line in netlist if line.startswith("XM")]
    assert gates == ["INP", "INN", "INN", "INP"]
