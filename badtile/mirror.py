"""Common-centroid current mirror with dummies, and the matched row that the mirror and the pair share.

A matched row holds every branch's devices in one row whose right half is the left half reversed, so each
branch's centroid lies exactly at the row's centre, whatever its count. Gates and drains leave each device
on Metal2 straight up or down to one Metal3 track per net, so every device gets the same wiring.
"""

from dataclasses import dataclass

from badtile import guard, route, tech
from badtile.device import make, place_at
from badtile.magic import Request
from badtile.netlist import Circuit

DEVICE_GAP = 1000
TRACK = 300
TRACK_PITCH = 800
TRACK_CLEARANCE = 800
SIDE = 1500


@dataclass(frozen=True)
class Branch:
    """`count` devices of `request` with one drain net and one gate net."""

    drain: str
    gate: str
    count: int
    request: Request

    def __post_init__(self):
        if self.count < 2 or self.count % 2:
            raise ValueError(
                f"branch {self.drain}: {self.count} devices; a common-centroid row needs an even count of two or more"
            )


def pattern(counts):
    """Branch index of every position in a row of branches with these even counts; the right half mirrors the left."""
    halves = [count // 2 for count in counts]
    placed = [0] * len(counts)
    left = []
    for _ in range(sum(halves)):
        # the branch furthest behind its share goes next, earlier branches first on a tie
        index = min(
            (i for i in range(len(counts)) if placed[i] < halves[i]),
            key=lambda i: ((placed[i] + 0.5) / halves[i], i),
        )
        placed[index] += 1
        left.append(index)
    return left + left[::-1]


def centroid(positions, index):
    mine = [p for p, b in enumerate(positions) if b == index]
    return sum(mine) / len(mine)


@dataclass(frozen=True)
class MatchedRow:
    """A row of matched branches with a dummy at each end, inside a tap ring."""

    branches: tuple
    source: str
    rail: str

    def __post_init__(self):
        kinds = {branch.request.kind for branch in self.branches}
        lengths = {branch.request.l for branch in self.branches}
        if len(kinds) != 1 or len(lengths) != 1:
            raise ValueError(f"a matched row needs one device kind and one length, got {sorted(kinds)} and {sorted(lengths)}")
        drains = [branch.drain for branch in self.branches]
        if len(set(drains)) != len(drains):
            raise ValueError(f"each branch needs a drain net of its own, got {drains}")

    @property
    def kind(self):
        return self.branches[0].request.kind

    def requests(self):
        return list(dict.fromkeys(branch.request for branch in self.branches))

    def counts(self):
        return [branch.count for branch in self.branches]

    def gate_nets(self):
        return list(dict.fromkeys(branch.gate for branch in self.branches))

    def drain_nets(self):
        # a diode's drain track goes nearest the row, so its tie to the gate track crosses no other track
        diodes = [b.drain for b in self.branches if b.drain in self.gate_nets()]
        if len(diodes) > 1:
            raise ValueError(f"at most one diode branch in a row, got {diodes}")
        return diodes + [b.drain for b in self.branches if b.drain not in diodes]

    def add_devices(self, circuit, bulk):
        number = 0
        for index in pattern(self.counts()):
            branch = self.branches[index]
            number += 1
            r = branch.request
            circuit.add(f"M{number}", r.kind, r.w, r.l, r.nf, d=branch.drain, g=branch.gate, s=self.source, b=bulk)

    def draw(self, layout, cell, name, devices):
        positions = pattern(self.counts())
        wrapped = {r: make(layout, r, devices, f"{name}_{index}") for index, r in enumerate(self.requests())}
        # each dummy copies its neighbour, so the row stays symmetric when branches differ in width
        requests = [self.branches[i].request for i in [positions[0]] + positions + [positions[-1]]]

        x = 0
        placed = []
        for request in requests:
            device = wrapped[request]
            placed.append(place_at(cell, device, x, 0, f"unit{len(placed)}"))
            x += device.body.width() + DEVICE_GAP
        dummies, units = [placed[0], placed[-1]], placed[1:-1]

        gate_top = max(p.box("G").top for p in placed)
        source_bottom = min(p.box("S").bottom for p in placed)
        gate_y = {net: gate_top + TRACK_CLEARANCE + i * TRACK_PITCH for i, net in enumerate(self.gate_nets())}
        drain_y = {net: source_bottom - TRACK_CLEARANCE - i * TRACK_PITCH for i, net in enumerate(self.drain_nets())}
        left = units[0].body.left
        right = units[-1].body.right
        diode_x = tech.snap(right + SIDE)

        # one Metal3 track a net, over the real devices only
        tracks = {}
        for net, y in gate_y.items():
            tracks[("G", net)] = route.wire(cell, tech.METAL3, (left, y), (right, y), TRACK)
        for net, y in drain_y.items():
            end = diode_x if net in gate_y else right
            tracks[("D", net)] = route.wire(cell, tech.METAL3, (left, y), (end, y), TRACK)

        # each device straight up to its gate track and down to its drain track
        for unit, index in zip(units, positions):
            branch = self.branches[index]
            gate, drain = unit.box("G").center(), unit.box("D").center()
            route.drop(cell, tech.snap(gate.x), gate.y, gate_y[branch.gate], TRACK, from_metal1=True)
            route.drop(cell, tech.snap(drain.x), drain.y, drain_y[branch.drain], TRACK)

        for net in gate_y:
            if net in drain_y:
                route.wire(cell, tech.METAL3, (diode_x, gate_y[net]), (diode_x, drain_y[net]), TRACK)
                end = tracks[("G", net)]
                route.wire(cell, tech.METAL3, (end.right, gate_y[net]), (diode_x, gate_y[net]), TRACK)

        # sources on one Metal1 bar; the dummies' sources join it only where the source is the rail
        shared = self.source == self.rail
        ends = placed if shared else units
        source = route.box(
            cell, tech.METAL1, ends[0].box("S").left, min(p.box("S").bottom for p in ends),
            ends[-1].box("S").right, max(p.box("S").top for p in ends),
        )

        return placed, dummies, tracks, source, cell.bbox()


def tie_dummy(cell, dummy, ring_outer, width):
    """Gate, drain and source of a dummy onto the ring: Metal1 down from the source, up from the gate."""
    source, drain = dummy.box("S"), dummy.box("D")
    guard.tie(cell, source, ring_outer, "bottom", width)
    guard.tie(cell, dummy.box("G"), ring_outer, "top", width)
    x = tech.snap(drain.center().x)
    route.wire(cell, tech.METAL2, (x, drain.center().y), (x, source.center().y), TRACK)
    route.via(cell, tech.VIA1, x, source.center().y)


def draw_row(layout, name, row, devices, pins):
    """A matched row inside a ring, with every net of `pins` labelled on its track or bar."""
    cell = layout.create_cell(name)
    placed, dummies, tracks, source, enclosed = row.draw(layout, cell, name, devices)
    kind = "ntap" if row.kind.endswith("pmos") else "ptap"
    frame = guard.ring(cell, enclosed, kind, row.rail)
    outer = frame.box()
    for dummy in dummies:
        tie_dummy(cell, dummy, outer, guard.RING_WIDTH)
    if row.source == row.rail:
        guard.tie(cell, source, outer)
    guard.thick_oxide(cell, outer)

    labelled = set()
    for (_, net), track in tracks.items():
        if net in pins and net not in labelled:
            route.label(cell, tech.METAL3, track, net)
            labelled.add(net)
    if row.source in pins and row.source not in labelled and row.source != row.rail:
        route.label(cell, tech.METAL1, source, row.source)
    return cell, [frame]


@dataclass(frozen=True)
class Mirror:
    """pmos mirror: the IN branch is the diode, each output a branch of its own unit width."""

    diode: Branch
    outputs: tuple

    @property
    def row(self):
        return MatchedRow((self.diode,) + tuple(self.outputs), "VDD", "VDD")

    def ports(self):
        return ["IN"] + [branch.drain for branch in self.outputs] + ["VDD"]

    def requests(self):
        return self.row.requests()

    def circuit(self, name):
        circuit = Circuit(name, self.ports())
        self.row.add_devices(circuit, "VDD")
        return circuit

    def draw(self, layout, name, devices):
        return draw_row(layout, name, self.row, devices, self.ports())


def mirror(unit, ratios, input_count=2, unit_widths=None):
    """pmos mirror of unit (w, l, nf), outputs with the given ratios to the input, each its own unit width."""
    w, l, nf = unit
    diode = Branch("IN", "IN", input_count, Request("sg13_hv_pmos", w, l, nf))
    outputs = []
    for index, ratio in enumerate(ratios):
        count = input_count * ratio
        if count != int(count):
            raise ValueError(f"ratio {ratio} of output {index + 1} is not a whole multiple of the input's {input_count} devices")
        width = (unit_widths or {}).get(index + 1, w)
        outputs.append(Branch(f"OUT{index + 1}", "IN", int(count), Request("sg13_hv_pmos", width, l, nf)))
    return Mirror(diode, tuple(outputs))
