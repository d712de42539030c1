from dataclasses import dataclass

import klayout.db as db

from badtile import guard, route, tech
from badtile.device import make, place
from badtile.magic import Request
from badtile.netlist import Circuit

DEVICE_GAP = 1000
TRACK = 300
TRACK_PITCH = 800
TRACK_CLEARANCE = 800
SIDE = 1500
STRAP = 380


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
                f"branch {self.drain}: {self.count} devices; a common-centroid layout needs an even count of two or more"
            )


def _spread(halves):
    """Left half of a row, each branch's units spread along it in proportion to its share."""
    placed = [0] * len(halves)
    left = []
    for _ in range(sum(halves)):
        # the branch furthest behind its share goes next, earlier branches first on a tie
        index = min(
            (i for i in range(len(halves)) if placed[i] < halves[i]),
            key=lambda i: ((placed[i] + 0.5) / halves[i], i),
        )
        placed[index] += 1
        left.append(index)
    return left


def pattern(counts):
    """Branch index of every position in one row of branches with these even counts; the right half mirrors the left."""
    left = _spread([count // 2 for count in counts])
    return left + left[::-1]


def centroid(positions, index):
    mine = [p for p, b in enumerate(positions) if b == index]
    return sum(mine) / len(mine)


def cross_coupled(counts, partners, names=None):
    """Branch index of every position in the upper and the lower row, dummies left out.

    The upper row is symmetric about its centre. The lower row is the upper one turned half a turn with every
    branch exchanged for its partner, so partners get equal first and second moments about the centre.
    """
    names = names or [f"branch {index}" for index in range(len(counts))]
    if len(partners) != len(counts):
        raise ValueError(f"{len(counts)} branches but {len(partners)} partners")
    for index, count in enumerate(counts):
        if count < 2 or count % 2:
            raise ValueError(f"{names[index]}: {count} units; two rows need an even count of two or more")
        partner = partners[index]
        if not 0 <= partner < len(counts) or partners[partner] != index:
            raise ValueError(f"{names[index]} is matched to {partner}, which is not matched back to it")
        if counts[partner] != count:
            raise ValueError(f"{names[index]} and {names[partner]} are matched but have {count} and {counts[partner]} units")

    per_row = [count // 2 for count in counts]
    odd = [index for index, count in enumerate(per_row) if count % 2]
    if len(odd) > 1:
        listed = ", ".join(f"{names[i]} {per_row[i]}" for i in odd)
        raise ValueError(
            f"units in each row: {listed}. An odd count a row needs the centre column, which only one branch "
            f"can have, and only one matched to no other; every other branch needs a multiple of four units"
        )

    left = _spread([count // 2 for count in per_row])
    upper = left + odd + left[::-1]
    lower = [partners[index] for index in upper[::-1]]
    return upper, lower


def _centre(device):
    activ = device.activ
    return (activ.left + activ.right) // 2


@dataclass
class Half:
    """One row and its routing, drawn in its own frame and placed in the cell through `view`."""

    view: route.Turned
    placed: list
    tracks: dict
    bar: db.Box = None

    @property
    def trans(self):
        return self.view.trans

    @property
    def dummies(self):
        return [self.placed[0], self.placed[-1]]

    @property
    def units(self):
        return self.placed[1:-1]


@dataclass(frozen=True)
class MatchedRows:
    """Matched branches in two rows with a dummy at each end of each, inside a tap ring.

    partners[i] is the branch that branch i must match, or i itself. The lower row and its routing are the
    upper ones turned half a turn about the cell's centre, with every branch exchanged for its partner.
    """

    branches: tuple
    source: str
    rail: str
    partners: tuple = None

    def __post_init__(self):
        kinds = {branch.request.kind for branch in self.branches}
        lengths = {branch.request.l for branch in self.branches}
        if len(kinds) != 1 or len(lengths) != 1:
            raise ValueError(f"matched rows need one device kind and one length, got {sorted(kinds)} and {sorted(lengths)}")
        drains = [branch.drain for branch in self.branches]
        if len(set(drains)) != len(drains):
            raise ValueError(f"each branch needs a drain net of its own, got {drains}")
        if self.partners is None:
            object.__setattr__(self, "partners", tuple(range(len(self.branches))))
        diodes = [i for i, branch in enumerate(self.branches) if branch.drain in self.gate_nets()]
        if len(diodes) > 1:
            raise ValueError(f"at most one diode branch, got {[self.branches[i].drain for i in diodes]}")
        if diodes and self.partners[diodes[0]] != diodes[0]:
            raise ValueError(f"the diode branch {self.branches[diodes[0]].drain} cannot be matched to another branch")
        self.pattern()
        gates = {}
        for branch, partner in zip(self.branches, self.partners):
            other = self.branches[partner].gate
            if gates.setdefault(branch.gate, other) != other:
                raise ValueError(f"gate {branch.gate} would be matched to both {gates[branch.gate]} and {other}")

    @property
    def kind(self):
        return self.branches[0].request.kind

    def requests(self):
        return list(dict.fromkeys(branch.request for branch in self.branches))

    def counts(self):
        return [branch.count for branch in self.branches]

    def gate_nets(self):
        return list(dict.fromkeys(branch.gate for branch in self.branches))

    def diode(self):
        gates = self.gate_nets()
        return next((i for i, branch in enumerate(self.branches) if branch.drain in gates), None)

    def pattern(self):
        return cross_coupled(self.counts(), self.partners, [branch.drain for branch in self.branches])

    def swap(self):
        """Each net's partner net: the net that the lower row carries where the upper row carries this one."""
        nets = {self.source: self.source, self.rail: self.rail}
        for branch, partner in zip(self.branches, self.partners):
            nets[branch.drain] = self.branches[partner].drain
            nets[branch.gate] = self.branches[partner].gate
        return nets

    def add_devices(self, circuit, bulk):
        upper, lower = self.pattern()
        for number, index in enumerate(upper + lower, 1):
            branch = self.branches[index]
            r = branch.request
            circuit.add(f"M{number}", r.kind, r.w, r.l, r.nf, d=branch.drain, g=branch.gate, s=self.source, b=bulk)

    def draw(self, layout, cell, name, devices):
        """Devices and routing of both rows, centred on the origin. Returns the upper half and the lower."""
        upper, _ = self.pattern()
        wrapped = {r: make(layout, r, devices, f"{name}_{index}") for index, r in enumerate(self.requests())}
        # the lower half holds each partner's devices where the upper holds the branch's, and each dummy copies its neighbour
        roles = [upper[0]] + upper + [upper[-1]]
        turns = [
            (db.Trans.R0, [wrapped[self.branches[role].request] for role in roles]),
            (db.Trans.R180, [wrapped[self.branches[self.partners[role]].request] for role in roles]),
        ]
        everything = [device for _, column in turns for device in column]

        # columns symmetric about x = 0
        reach = max(max(_centre(d) - d.body.left, d.body.right - _centre(d)) for d in everything)
        pitch = tech.snap(2 * reach + DEVICE_GAP, 2 * tech.GRID)
        xs = [(2 * k - len(roles) + 1) * pitch // 2 for k in range(len(roles))]

        # drain tracks in the channel, gate tracks above the row
        diode = self.diode()
        swap = self.swap()
        outputs = [i for i in range(len(self.branches)) if i != diode]
        first = TRACK_PITCH if diode is not None else TRACK_PITCH // 2
        drain_y = {self.branches[i].drain: first + k * TRACK_PITCH for k, i in enumerate(outputs)}
        if diode is not None:
            drain_y[self.branches[diode].drain] = 0
        source_y = max(drain_y.values()) + TRACK_CLEARANCE
        gate_top = source_y + max(d.terminals["G"][1].top - d.terminals["S"][1].bottom for d in everything)
        gate_y = {net: gate_top + TRACK_CLEARANCE + k * TRACK_PITCH for k, net in enumerate(self.gate_nets())}
        diode_net = self.branches[diode].drain if diode is not None else None

        # connectors beyond the right end
        row_right = xs[-1] + max(d.body.right - _centre(d) for d in everything)
        leaders = [self.branches[i].drain for i in outputs if self.partners[i] >= i]
        gates = self.gate_nets()
        leaders += [net for net in gates if net != diode_net and gates.index(swap[net]) >= gates.index(net)]
        connector_x = {net: row_right + SIDE + k * TRACK_PITCH for k, net in enumerate(leaders)}
        diode_x = row_right + SIDE + len(leaders) * TRACK_PITCH

        drops = {}
        for k, role in enumerate(roles[1:-1], 1):
            branch = self.branches[role]
            drops.setdefault(("D", branch.drain), []).append(xs[k])
            drops.setdefault(("G", branch.gate), []).append(xs[k])

        def span(terminal, net):
            if net == diode_net:
                return (-diode_x if terminal == "D" else min(drops[terminal, net]), diode_x)
            left = -connector_x[swap[net]] if swap[net] in connector_x else min(drops[terminal, net])
            right = connector_x.get(net, max(drops[terminal, net]))
            return left, right

        halves = []
        for trans, column in turns:
            view = route.Turned(cell, trans)
            placed = []
            for k, device in enumerate(column):
                source = device.terminals["S"][1]
                offset = db.Trans(xs[k] - _centre(device), source_y - source.bottom)
                placed.append(place(view, device, offset, f"unit{len(placed)}"))

            # the diode's drain track on the centre line, and the vias on it, are their own image, so the
            # turned half leaves them to the first
            first = not halves
            tracks = {}
            for terminal, heights in (("D", drain_y), ("G", gate_y)):
                for net, y in heights.items():
                    if y == 0 and not first:
                        continue
                    left, right = span(terminal, net)
                    tracks[terminal, net] = route.wire(view, tech.METAL3, (left, y), (right, y), TRACK)

            # each unit down to its drain track and up to its gate track
            for unit, role in zip(placed[1:-1], roles[1:-1]):
                branch = self.branches[role]
                gate, drain = unit.box("G").center(), unit.box("D").center()
                route.drop(view, tech.snap(gate.x), tech.snap(gate.y), gate_y[branch.gate], TRACK, from_metal1=True)
                end = drain_y[branch.drain]
                if end == 0 and not first:
                    route.wire(view, tech.METAL2, (tech.snap(drain.x), tech.snap(drain.y)), (tech.snap(drain.x), end), TRACK)
                else:
                    route.drop(view, tech.snap(drain.x), tech.snap(drain.y), end, TRACK)

            for net, x in connector_x.items():
                heights = drain_y if net in drain_y else gate_y
                bottom = -heights[swap[net]]
                for y in (heights[net], bottom):
                    route.via(view, tech.VIA3, x, y)
                route.wire(view, tech.METAL4, (x, heights[net]), (x, bottom), TRACK)

            if diode_net is not None:
                route.wire(view, tech.METAL3, (diode_x, 0), (diode_x, gate_y[diode_net]), TRACK)
            halves.append(Half(view, placed, tracks))
        return halves

    def tie(self, half, outer):
        """Source bar, and the dummies' gate, drain and source onto the ring sides beside them."""
        outer = outer.transformed(half.trans.inverted())
        middle = guard.RING_WIDTH // 2
        straps = [unit.box("S") for unit in half.units]
        bottom, top = min(s.bottom for s in straps), max(s.top for s in straps)
        if self.source == self.rail:
            half.bar = route.box(half.view, tech.METAL1, outer.left + middle, bottom, outer.right - middle, top)
        else:
            half.bar = route.box(half.view, tech.METAL1, straps[0].left, bottom, straps[-1].right, top)
            # bars of both halves meet on the centre line
            route.wire(half.view, tech.METAL1, (0, 0), (0, bottom), TRACK)

        for dummy, side in zip(half.dummies, ("left", "right")):
            gate, source, drain = dummy.box("G"), dummy.box("S"), dummy.box("D")
            # the gate tie rises before it turns, to clear the diffusion strip beside the strap
            route.box(half.view, tech.METAL1, gate.left, gate.bottom, gate.right, gate.top + STRAP)
            guard.tie(half.view, db.Box(gate.left, gate.top, gate.right, gate.top + STRAP), outer, side)
            if self.source != self.rail:
                guard.tie(half.view, source, outer, side)
            x = tech.snap(drain.center().x)
            route.wire(half.view, tech.METAL2, (x, tech.snap(drain.center().y)), (x, tech.snap(source.center().y)), TRACK)
            route.via(half.view, tech.VIA1, x, tech.snap(source.center().y))


def draw_row(layout, name, matched, devices, pins):
    """Matched rows inside a ring, with every net of `pins` labelled on its upper track or bar."""
    cell = layout.create_cell(name)
    halves = matched.draw(layout, cell, name, devices)
    kind = "ntap" if matched.kind.endswith("pmos") else "ptap"
    frame = guard.ring(cell, cell.bbox(), kind, matched.rail)
    outer = frame.box()
    for half in halves:
        matched.tie(half, outer)
    guard.thick_oxide(cell, outer)

    upper = halves[0]
    labelled = set()
    for (_, net), track in upper.tracks.items():
        if net in pins and net not in labelled:
            route.label(cell, tech.METAL3, track, net)
            labelled.add(net)
    if matched.source in pins and matched.source not in labelled and matched.source != matched.rail:
        route.label(cell, tech.METAL1, upper.bar, matched.source)
    return cell, [frame]


@dataclass(frozen=True)
class Mirror:
    """pmos mirror: the IN branch is the diode, each output a branch of its own unit width."""

    diode: Branch
    outputs: tuple

    def __post_init__(self):
        # the rows refuse counts that cannot be drawn
        self.rows

    @property
    def rows(self):
        return MatchedRows((self.diode,) + tuple(self.outputs), "VDD", "VDD", self.partners())

    def partners(self):
        """Outputs of equal count are matched in order: the first such with the second, the third with the fourth."""
        partners = list(range(1 + len(self.outputs)))
        waiting = {}
        for index, branch in enumerate(self.outputs, 1):
            other = waiting.pop(branch.count, None)
            if other is None:
                waiting[branch.count] = index
            else:
                partners[index], partners[other] = other, index
        return tuple(partners)

    def ports(self):
        return ["IN"] + [branch.drain for branch in self.outputs] + ["VDD"]

    def requests(self):
        return self.rows.requests()

    def circuit(self, name):
        circuit = Circuit(name, self.ports())
        self.rows.add_devices(circuit, "VDD")
        return circuit

    def draw(self, layout, name, devices):
        return draw_row(layout, name, self.rows, devices, self.ports())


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
