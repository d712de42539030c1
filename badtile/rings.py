"""Guard-ring continuity check: python -m badtile.rings GDS...

Each ring frame that the layout recorded beside the GDS (CELL.rings.json) must be covered without a gap
on Activ, Metal1 and its implant (pSD for ptap, NWell for ntap), and carry contacts along every side.
Extraction with R and C cannot see a missing ring segment, so this is the only check that does.
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from badtile import guard, tech
from badtile.guard import CONTACT_PITCH

# the longest run of ring without a contact, as a multiple of the drawn pitch
CONTACT_GAP = 2


class RingError(RuntimeError):
    pass


def record_path(gds):
    return Path(gds).with_suffix(".rings.json")


def read_record(gds):
    path = record_path(gds)
    if not path.is_file():
        raise RingError(f"{gds}: no ring record {path.name} beside it")
    try:
        record = json.loads(path.read_text())
        frames = record["rings"]
        for frame in frames:
            if frame["kind"] not in ("ptap", "ntap") or len(frame["outer"]) != 4 or not frame["width"] > 0:
                raise ValueError(f"bad frame {frame}")
        return record["cell"], frames
    except (ValueError, KeyError, TypeError) as error:
        raise RingError(f"{path}: garbled ring record: {error}") from error


def read_layout(gds):
    path = Path(gds)
    if not path.is_file():
        raise RingError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{gds}: cannot read the GDS: {error}") from error
    return layout


def _region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer))).merged()


def _where(region):
    boxes = [polygon.bbox() for polygon in region.each()][:3]
    return ", ".join(f"({tech.to_um(b.left):g}, {tech.to_um(b.bottom):g})..({tech.to_um(b.right):g}, {tech.to_um(b.top):g})" for b in boxes)


def check_frame(top, frame, contact_pitch):
    """Problems of one ring frame, as text; empty when the ring is whole."""
    outer = db.Box(*(tech.to_dbu(value) for value in frame["outer"]))
    width = tech.to_dbu(frame["width"])
    inner = outer.enlarged(-width, -width)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        return [f"frame {frame['outer']} is narrower than twice its width"]
    band = db.Region(outer) - db.Region(inner)

    problems = []
    implant = tech.PSD if frame["kind"] == "ptap" else tech.NWELL
    for layer in (tech.ACTIV, tech.METAL1, implant):
        missing = band - _region(top, layer)
        if not missing.is_empty():
            problems.append(f"{layer.name} is open at {_where(missing)}")

    contacts = _region(top, tech.CONT) & band
    half = width // 2
    for name in ("bottom", "top", "left", "right"):
        strip = guard.side(outer, name, width)
        axis, start, end = (0, outer.left, outer.right) if name in ("bottom", "top") else (1, outer.bottom, outer.top)
        centres = sorted(
            (polygon.bbox().center().x if axis == 0 else polygon.bbox().center().y)
            for polygon in (contacts & db.Region(strip)).each()
        )
        stops = [start + half] + centres + [end - half]
        longest = max(b - a for a, b in zip(stops, stops[1:]))
        if longest > CONTACT_GAP * contact_pitch:
            problems.append(f"{name} side has {tech.to_um(longest):g} um without a contact")
    return problems


def check(gds, contact_pitch=CONTACT_PITCH):
    """Every problem of every ring in one GDS, each naming the cell and the frame."""
    cell, frames = read_record(gds)
    layout = read_layout(gds)
    top = layout.cell(cell)
    if top is None:
        raise RingError(f"{gds}: the record names cell {cell}, which the GDS does not hold")
    problems = []
    for frame in frames:
        for problem in check_frame(top, frame, contact_pitch):
            problems.append(f"{cell}: {frame['kind']} ring {frame['net']} at {tuple(frame['outer'])}: {problem}")
    return frames, problems


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m badtile.rings GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            frames, problems = check(path)
        except RingError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for problem in problems:
            print(f"FAIL {problem}")
        failed |= bool(problems)
        if not problems:
            print(f"pass {path}: {len(frames)} ring(s) closed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
