import json

import klayout.db as db
import pytest

from badtile import guard, rings, tech


def write_ring(folder, name, kinds=("ptap",), break_ring=None):
    """A cell with one ring per kind around a plain box; break_ring(cell, index, frame) may damage a copy."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    frames = []
    for index, kind in enumerate(kinds):
        enclosed = db.Box(index * 20000, 0, index * 20000 + 8000, 6000)
        frame = guard.ring(cell, enclosed, kind, "VSS" if kind == "ptap" else "VDD")
        frames.append(frame)
        if break_ring:
            break_ring(cell, index, frame)
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    (folder / f"{name}.rings.json").write_text(json.dumps({"cell": name, "rings": [f.record() for f in frames]}))
    return gds


def cut(layer, box):
    def damage(cell, index, frame):
        shapes = cell.shapes(cell.layout().layer(*layer))
        region = db.Region(shapes) - db.Region(box(frame.box()))
        shapes.clear()
        shapes.insert(region)
    return damage


def right_side(outer):
    return db.Box(outer.right - guard.RING_WIDTH, outer.bottom + guard.RING_WIDTH, outer.right, outer.top - guard.RING_WIDTH)


def test_closed_rings_pass(tmp_path):
    for kinds in (("ptap",), ("ntap",), ("ptap", "ntap")):
        frames, problems = rings.check(write_ring(tmp_path, "closed_" + "_".join(kinds), kinds))
        assert len(frames) == len(kinds)
        assert problems == []


def test_segment_removed_fails(tmp_path):
    def remove_right_side(cell, index, frame):
        for layer in (tech.ACTIV, tech.METAL1, tech.CONT, tech.PSD):
            cut(layer, right_side)(cell, index, frame)

    _, problems = rings.check(write_ring(tmp_path, "segment", break_ring=remove_right_side))
    assert any("Activ is open" in p for p in problems)
    assert any("Metal1 is open" in p for p in problems)
    assert any("right side" in p and "without a contact" in p for p in problems)
    assert all(p.startswith("segment: ptap ring VSS at") for p in problems)


def test_one_dbu_gap_fails(tmp_path):
    def slit(outer):
        y = outer.center().y
        return db.Box(outer.left, y, outer.left + guard.RING_WIDTH, y + 1)

    _, problems = rings.check(write_ring(tmp_path, "slit", break_ring=cut(tech.METAL1, slit)))
    assert len(problems) == 1
    assert "Metal1 is open" in problems[0]


def test_implant_gap_fails(tmp_path):
    def notch(outer):
        return db.Box(outer.left, outer.bottom, outer.left + 2000, outer.bottom + guard.RING_WIDTH)

    _, problems = rings.check(write_ring(tmp_path, "implant", break_ring=cut(tech.PSD, notch)))
    assert [p for p in problems if "pSD is open" in p]


@pytest.mark.parametrize("broken", [0, 1])
def test_two_rings_one_broken_in_both_orders(tmp_path, broken):
    def damage(cell, index, frame):
        if index == broken:
            cut(tech.ACTIV, right_side)(cell, index, frame)

    gds = write_ring(tmp_path, f"pair{broken}", ("ptap", "ptap"), break_ring=damage)
    frames, problems = rings.check(gds)
    assert len(problems) == 1
    assert str(tuple(frames[broken]["outer"])) in problems[0]
    assert rings.main([str(gds)]) == 1


def test_missing_gds_fails(tmp_path, capsys):
    (tmp_path / "gone.rings.json").write_text(json.dumps({"cell": "gone", "rings": []}))
    assert rings.main([str(tmp_path / "gone.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().out


def test_missing_record_fails(tmp_path, capsys):
    gds = write_ring(tmp_path, "norecord")
    (tmp_path / "norecord.rings.json").unlink()
    assert rings.main([str(gds)]) == 1
    assert "no ring record" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    gds = write_ring(tmp_path, "garbled")
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage that is no stream")
    assert rings.main([str(gds)]) == 1
    assert "cannot read the GDS" in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    gds = write_ring(tmp_path, "badrecord")
    (tmp_path / "badrecord.rings.json").write_text('{"cell": "badrecord", "rings": [{"kind": "ptap"}]}')
    assert rings.main([str(gds)]) == 1
    assert "garbled ring record" in capsys.readouterr().out


def test_record_naming_another_cell_fails(tmp_path):
    gds = write_ring(tmp_path, "named")
    (tmp_path / "named.rings.json").write_text(json.dumps({"cell": "other", "rings": []}))
    with pytest.raises(rings.RingError, match="does not hold"):
        rings.check(gds)


def test_no_arguments_is_an_error():
    assert rings.main([]) == 2
