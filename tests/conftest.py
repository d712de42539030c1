import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from badtile import tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def needs(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing or not os.environ.get("PDK_ROOT"):
        # a missing tool is a failure in CI, never a skip
        pytest.fail(f"this test needs {', '.join(missing) or 'PDK_ROOT'}")


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    from badtile.magic import DeviceCache

    needs("magic")
    return DeviceCache(tmp_path_factory.mktemp("devices"))


def printed(done):
    """{name: number} that a script printed, which must have exited cleanly."""
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def refused(done, *messages):
    """A script that printed no figure, exited non-zero and said each message."""
    assert done.returncode != 0
    assert done.stdout == ""
    for message in messages:
        assert message in done.stderr


# the kit's deck sizes each wide line out of the layer and checks it against the layer, which reports no space
# between two wide lines, so the tests measure these spaces themselves
WIDE_LINE_RULES = [(tech.METAL1, "M1.e"), (tech.METAL1, "M1.f")] + [
    (metal, rule) for metal in (tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5) for rule in ("Mn.e", "Mn.f")]


def wide_line_spaces(metal, rule):
    """Places where a metal comes nearer than `rule` to a line wider than its _w value, over a run longer than its
    _cr value, between polygons and across a notch of one polygon alike."""
    half = tech.rule(f"{rule}_w") // 2
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(tech.rule(rule), False, db.Metrics.Euclidian, None, tech.rule(f"{rule}_cr") + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges([pair.first]) & wide_edges).is_empty()
            or not (db.Edges([pair.second]) & wide_edges).is_empty()]


def wide_line_places(cell):
    """(rule, x, y, space) in um of every wide-line space under its rule in a cell."""
    places = []
    measured = 0
    for metal, rule in WIDE_LINE_RULES:
        shapes = db.Region(cell.begin_shapes_rec(cell.layout().layer(*metal)))
        measured += shapes.count()
        for pair in wide_line_spaces(shapes, rule):
            centre = pair.bbox().center()
            where = (tech.to_um(centre.x), tech.to_um(centre.y))
            places.append((f"{metal.name} {rule}", *where, tech.to_um(pair.distance())))
    if not measured:
        raise AssertionError(f"{cell.name} holds no metal to measure")
    return places
