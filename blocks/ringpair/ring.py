from dataclasses import dataclass

import klayout.db as db

from badtile import arrays, guard, interleave, route, schematic, starved, tech
from badtile.device import make, place
from badtile.magic import Request
from badtile.netlist import Circuit

# bodies this far apart keep the pmos devices' pSD boxes pSD.b apart
DEVICE_GAP = 700
RING_GAP = 600
TRACK = 300
# between facing rows: a gate band or a tap strip, and room for a dummy's gate tie from each side
CHANNEL = 600
# the inverter pmos ends this far below its starving pmos, under the gate band that the starving gates share
INVERTER_DROP = 400
# the inverter nmos starts this far above the strip channel, so its source strap clears the strip's Metal1
INVERTER_LIFT = 300
RESISTOR_GAP = 1200
RESISTOR_CLEARANCE = 600
BAR_CLEARANCE = 600
LOAD_OFFSET = 2600
ISLAND_SPACE = 1000
PLATE_TIES = 3
STRAP = 380
TRUNK_CLEARANCE = 2000
LONGEST_PART = 22


class RingError(schematic.SchematicError):
    pass


def _take(devices, what, match, path):
    return schematic.take(devices, what, match, path, RingError)


@dataclass(frozen=True)
class Bias:
    """A bias device of the schematic, drawn as `parts` equal single fingers."""

    device: schematic.Device
    parts: int

    @property
    def part(self):
        return Request(self.device.kind, round(self.device.w / self.parts, 6), self.device.l, 1)

    @property
    def drain(self):
        return self.device.nets["D"]

    @property
    def diode(self):
        return self.device.nets["D"] == self.device.nets["G"]


@dataclass(frozen=True)
class Plan:
    ports: list
    stages: list
    stage: starved.StageSizes
    inputs: list
    outputs: list
    vdd: str
    vss: str
    bias_p: str
    bias_n: str
    resistors: list
    loads: list
    nmos: list
    pmos: list
    decoupling_n: schematic.Device
    decoupling_p: schematic.Device
    nmos_tiers: list
    pmos_tiers: list

    @property
    def resistor_parts(self):
        first = self.resistors[0]
        return arrays.fold(first.l, LONGEST_PART)

    def requests(self):
        resistor = self.resistors[0]
        part = Request("rppd", resistor.w, round(resistor.l / self.resistor_parts, 6))
        load = self.loads[0].request()
        return (
            self.stage.requests()
            + [bias.part for bias in self.nmos + self.pmos]
            + [part, load, self.decoupling_n.request(), self.decoupling_p.request()]
        )


def _alike(devices, what, path):
    sizes = {(device.kind, device.w, device.l, device.ng) for device in devices}
    if len(sizes) != 1:
        raise RingError(f"{path}: the layout draws every {what} alike; the schematic gives {sorted(sizes)}")


def row_length(stage, stages):
    """Gate length along the row of stage columns: the stage device with the most, once a column."""
    return stages * max(request.nf * request.l for request in stage.requests())


def arrange_tiers(biases, length):
    """Tiers of bias parts beside a row of stage columns, each tier about as long in gate length as the row.

    Returns the device index of every part in each tier, bottom tier first. A count that cannot be drawn
    about one centre is passed over for the nearest that can, fewer tiers before more on a tie.
    """
    parts = [bias.parts for bias in biases]
    longest = max(bias.device.l for bias in biases)
    most = max(1, int(length / longest + 1e-9))
    wanted = -(-sum(parts) // most)
    refusals = []
    for count in sorted(range(1, sum(parts) + 1), key=lambda count: (abs(count - wanted), count)):
        try:
            return interleave.tiers(parts, count)
        except ValueError as error:
            refusals.append(f"{count} tiers: {error}")
    names = ", ".join(f"{bias.device.name} in {bias.parts}" for bias in biases)
    raise ValueError(f"{names} cannot be drawn in tiers about one centre ({'; '.join(refusals[:3])})")


def read_plan(path, name="ring"):
    """What the layout draws for cell `name` of a schematic netlist: stages in ring order, and every device by role."""
    netlist = schematic.read(path)
    top = netlist.cell(name)
    children = top.children
    if len(children) < 3 or len({child.cell_name for child in children}) != 1:
        raise RingError(f"{path}: {top.name} must hold three or more instances of one stage cell")
    try:
        stage = starved.from_schematic(netlist.cell(children[0].cell_name))
    except ValueError as error:
        raise RingError(f"{path}: {error}") from None

    shared = {}
    for port in ("VBP", "VBN", "VDD", "VSS"):
        nets = {child.nets[port] for child in children}
        if len(nets) != 1:
            raise RingError(f"{path}: the stages of {top.name} do not share one net on {port}: {sorted(nets)}")
        shared[port] = nets.pop()
    vdd, vss, bias_p, bias_n = (shared[port] for port in ("VDD", "VSS", "VBP", "VBN"))

    remaining = list(top.devices)
    inputs = [child.nets["IN"] for child in children]
    outputs = [child.nets["OUT"] for child in children]
    resistors, loads = [], []
    for index, out in enumerate(outputs):
        into = inputs[(index + 1) % len(children)]
        resistors.append(_take(remaining, f"the rppd from {out} to {into}", lambda d, a=out, b=into: d.kind == "rppd"
                               and {d.nets["PLUS"], d.nets["MINUS"]} == {a, b} and d.nets["BULK"] == vss, path))
        loads.append(_take(remaining, f"the load of {out}", lambda d, a=out: d.kind == "cap_cmim"
                           and d.nets == {"PLUS": a, "MINUS": vss}, path))
    _alike(resistors, "ring resistor", path)
    _alike(loads, "node capacitor", path)

    def mos(kind, drain, gate, source):
        return lambda d: d.kind == kind and d.nets == {"D": drain, "G": gate, "S": source, "B": source}

    diode_n = _take(remaining, f"the nmos diode on {bias_n}", mos("sg13_hv_nmos", bias_n, bias_n, vss), path)
    mirror_n = _take(remaining, f"the nmos from {bias_n} to {bias_p}", mos("sg13_hv_nmos", bias_p, bias_n, vss), path)
    diode_p = _take(remaining, f"the pmos diode on {bias_p}", mos("sg13_hv_pmos", bias_p, bias_p, vdd), path)
    decoupling_n = _take(remaining, f"the capacitor from {bias_n} to {vss}", lambda d: d.kind == "cap_cmim"
                         and d.nets == {"PLUS": bias_n, "MINUS": vss}, path)
    decoupling_p = _take(remaining, f"the capacitor from {bias_p} to {vdd}", lambda d: d.kind == "cap_cmim"
                         and d.nets == {"PLUS": bias_p, "MINUS": vdd}, path)
    if remaining:
        raise RingError(f"{path}: the layout has no place for {', '.join(d.name for d in remaining)}")

    labelled = {vdd, vss, bias_n, bias_p, *outputs, *inputs}
    unknown = [port for port in top.ports if port not in labelled]
    if unknown:
        raise RingError(f"{path}: the layout cannot pin {', '.join(unknown)}")
    try:
        nmos = [Bias(diode_n, diode_n.ng), Bias(mirror_n, mirror_n.ng)]
        pmos = [Bias(diode_p, diode_p.ng)]
        length = row_length(stage, len(children))
        plan = Plan(
            top.ports, [child.name for child in children], stage, inputs, outputs, vdd, vss, bias_p, bias_n,
            resistors, loads, nmos, pmos, decoupling_n, decoupling_p,
            arrange_tiers(nmos, length), arrange_tiers(pmos, length),
        )
        plan.requests()
    except ValueError as error:
        raise RingError(f"{path}: {error}") from None
    return plan


def _reach(device):
    """Body extent left and right of the Activ centre."""
    middle = device.activ.center().x
    return middle - device.body.left, device.body.right - middle


def _height(device, mirror=False):
    """Body extent above and below the Activ centre, as placed with or without the mirror."""
    middle = device.activ.center().y
    above, below = device.body.top - middle, middle - device.body.bottom
    return (below, above) if mirror else (above, below)


def _centre(device, x, y, mirror=False):
    """Transformation that puts the device's Activ centre at (x, y), mirrored about x if asked."""
    middle = device.activ.center()
    if mirror:
        return db.Trans(db.Trans.M0, x - middle.x, y + middle.y)
    return db.Trans(x - middle.x, y - middle.y)


def circuit(name, plan):
    netlist = Circuit(name, list(plan.ports))
    for stage, into, out in zip(plan.stages, plan.inputs, plan.outputs):
        nets = {"IN": into, "OUT": out, "VBP": plan.bias_p, "VBN": plan.bias_n, "VDD": plan.vdd, "VSS": plan.vss}
        for instance in starved.circuit(stage, plan.stage).instances:
            mapped = {t: nets.get(net, f"{stage}_{net}") for t, net in instance.nets.items()}
            netlist.add(f"{stage}_{instance.name}", instance.kind, instance.w, instance.l, instance.ng, **mapped)
    for biases, tiers, rail in ((plan.nmos, plan.nmos_tiers, plan.vss), (plan.pmos, plan.pmos_tiers, plan.vdd)):
        for bias in biases:
            part, nets = bias.part, bias.device.nets
            for index in range(bias.parts):
                netlist.add(f"{bias.device.name}_{index + 1}", part.kind, part.w, part.l, 1,
                            d=nets["D"], g=nets["G"], s=nets["S"], b=nets["B"])
        number = 0
        for tier in tiers:
            for end in (tier[0], tier[-1]):
                number += 1
                dummy = biases[end].part
                netlist.add(f"DUMMY_{rail}_{number}", dummy.kind, dummy.w, dummy.l, 1, d=rail, g=rail, s=rail, b=rail)
    parts = plan.resistor_parts
    for resistor, out in zip(plan.resistors, plan.outputs):
        other = resistor.nets["MINUS"] if resistor.nets["PLUS"] == out else resistor.nets["PLUS"]
        for index, (plus, minus) in enumerate(arrays.folded_nets(out, other, parts), 1):
            netlist.add(f"{resistor.name}_{index}", "rppd", resistor.w, round(resistor.l / parts, 6),
                        plus=plus, minus=minus, bulk=plan.vss)
    for capacitor in plan.loads + [plan.decoupling_n, plan.decoupling_p]:
        netlist.add(capacitor.name, "cap_cmim", capacitor.w, capacitor.l,
                    plus=capacitor.nets["PLUS"], minus=capacitor.nets["MINUS"])
    return netlist


def _quarter(device):
    return tech.snap(min(device.terminals["G"][1].width(), device.terminals["D"][1].width()) // 4)


@dataclass
class Tier:
    """One placed tier: parts with their bias index (None for a dummy), Activ centre height, and orientation."""

    parts: list
    y: int
    mirror: bool
    above: int
    below: int

    @property
    def top(self):
        return self.y + self.above

    @property
    def bottom(self):
        return self.y - self.below

    @property
    def active(self):
        return [each for each, index in self.parts if index is not None]

    def gates_up(self):
        return not self.mirror


def _slot_pitch(devices, slots, half_span):
    """Pitch of a tier's slots: the widest body and a gap, spread out to reach half_span either side of the centre."""
    width = max(sum(_reach(device)) for device in devices)
    natural = tech.snap(width + DEVICE_GAP, 2 * tech.GRID)
    if slots < 2:
        return natural
    stretched = (2 * half_span - width) // (slots - 1) // (2 * tech.GRID) * (2 * tech.GRID)
    return max(natural, stretched)


def _place_tier(cell, devices, indexes, y, mirror, pitch, label):
    slots = len(devices)
    placed = []
    for slot, (device, index) in enumerate(zip(devices, indexes)):
        x = (2 * slot - slots + 1) * pitch // 2
        placed.append((place(cell, device, _centre(device, x, y, mirror), f"{label}{slot}"), index))
    return placed


def _extend(cell, box, y):
    """Metal1 from a strap to the height y, over the strap's width."""
    if y > box.top:
        route.box(cell, tech.METAL1, box.left, box.top, box.right, y)
    elif y < box.bottom:
        route.box(cell, tech.METAL1, box.left, y, box.right, box.bottom)


def _tie_dummy(cell, dummy, outer, side, edge):
    """Every terminal of a dummy onto its rail: gate sideways to the ring from a step out to `edge`, drain to source."""
    gate, source, drain = dummy.box("G"), dummy.box("S"), dummy.box("D")
    # the gate tie steps away from the diffusion before it turns, to clear the strip beside the strap
    if edge > gate.top:
        step = db.Box(gate.left, gate.top, gate.right, edge)
    else:
        step = db.Box(gate.left, edge, gate.right, gate.bottom)
    route.rect(cell, tech.METAL1, gate + step)
    guard.tie(cell, step, outer, side)
    x = tech.snap(drain.center().x)
    route.wire(cell, tech.METAL2, (x, tech.snap(drain.center().y)), (x, tech.snap(source.center().y)), TRACK)
    route.via(cell, tech.VIA1, x, tech.snap(source.center().y))


def _gate_band(cell, lower, upper):
    """Metal1 across a channel between facing gate straps, over the active parts of both tiers."""
    straps = [each.box("G") for tier in (lower, upper) if tier is not None for each in tier.active]
    bottom = lower.top if lower is not None else upper.bottom - CHANNEL
    top = upper.bottom if upper is not None else lower.top + CHANNEL
    for strap in straps:
        _extend(cell, strap, bottom if strap.top <= bottom else top)
    if lower is not None and upper is not None:
        return route.box(cell, tech.METAL1, min(s.left for s in straps), bottom, max(s.right for s in straps), top)
    # a band with no facing tier is only as deep as a strap, away from the ring
    if lower is not None:
        return route.box(cell, tech.METAL1, min(s.left for s in straps), bottom, max(s.right for s in straps), bottom + STRAP)
    return route.box(cell, tech.METAL1, min(s.left for s in straps), top - STRAP, max(s.right for s in straps), top)


def _diode(cell, each):
    """A diode part's drain up (or down) to its own gate strap on Metal2."""
    gate, drain = each.box("G"), each.box("D")
    x = tech.snap(each.activ.center().x) - _quarter(each.device)
    route.wire(cell, tech.METAL2, (x, tech.snap(drain.center().y)), (x, tech.snap(gate.center().y)), TRACK)
    route.via(cell, tech.VIA1, x, tech.snap(gate.center().y))


def draw(layout, name, plan, devices):
    cell = layout.create_cell(name)
    count = len(plan.stages)
    columns = [starved.wrap_devices(layout, plan.stage, devices, f"{name}_{stage.lower()}") for stage in plan.stages]
    first = columns[0]
    bias_parts = {
        "n": [make(layout, bias.part, devices, f"{name}_{bias.device.name.lower()}") for bias in plan.nmos],
        "p": [make(layout, bias.part, devices, f"{name}_{bias.device.name.lower()}") for bias in plan.pmos],
    }
    dummies = {}

    def dummy_of(key, request):
        rail = (plan.vss if key == "n" else plan.vdd).lower()
        if (key, request) not in dummies:
            taken = sum(1 for other, _ in dummies if other == key)
            suffix = f"_{taken}" if taken else ""
            dummies[key, request] = make(layout, request, devices, f"{name}_dummy_{rail}{suffix}")
        return dummies[key, request]

    resistor = plan.resistors[0]
    parts = plan.resistor_parts
    part = Request("rppd", resistor.w, round(resistor.l / parts, 6))
    units = [make(layout, part, devices, f"{name}_{each.name.lower()}") for each in plan.resistors]
    loads = [make(layout, each.request(), devices, f"{name}_{each.name.lower()}") for each in plan.loads]
    turned = units[0].body.transformed(db.Trans(db.Trans.R90, 0, 0))

    # columns across x, each relative to its starving devices' Activ centre: OUT, inverter, jog, starving devices
    starve_left = max(_reach(first[role])[0] for role in ("MPS", "MNS"))
    starve_right = max(_reach(first[role])[1] for role in ("MPS", "MNS"))
    invert_right = max(_reach(first[role])[1] for role in ("MP", "MN"))
    invert_u = -tech.snap(starve_left + DEVICE_GAP + invert_right)
    drain_left = max(first[role].activ.center().x - first[role].terminals["D"][1].left for role in ("MP", "MN"))
    out_u = -tech.snap(-invert_u + drain_left + starved.OUT_GAP)
    # the jog meets the wider starving drain strap at its end, where a short stub would leave a notch
    jog_u = -tech.snap(max(first[role].activ.center().x - first[role].terminals["D"][1].left
                           for role in ("MPS", "MNS")) - TRACK // 2)
    resistor_u = tech.snap(invert_u + _reach(first["MN"])[1] + RESISTOR_GAP)
    left_u = out_u - TRACK // 2
    pitch = tech.snap(max(starve_right, resistor_u + turned.width()) - left_u + DEVICE_GAP, 2 * tech.GRID)
    xs = [(2 * k - count + 1) * pitch // 2 for k in range(count)]
    row_left, row_right = xs[0] + left_u, xs[-1] + starve_right
    half_span = min(-row_left, row_right)

    # bias tiers, a dummy at each end copying its neighbour, slots at one pitch a row
    tiers = {}
    for key, arrangement, biases in (("n", plan.nmos_tiers, plan.nmos), ("p", plan.pmos_tiers, plan.pmos)):
        rows = []
        for tier in arrangement:
            wrapped = [bias_parts[key][index] for index in tier]
            ends = (dummy_of(key, biases[tier[0]].part), dummy_of(key, biases[tier[-1]].part))
            rows.append(([ends[0]] + wrapped + [ends[1]], [None] + list(tier) + [None]))
        tiers[key] = rows
    pitches = {}
    for key, rows in tiers.items():
        every = [device for row, _ in rows for device in row]
        pitches[key] = _slot_pitch(every, max(len(row) for row, _ in rows), half_span)

    def heights(row, mirror):
        extents = [_height(device, mirror) for device in row]
        return max(above for above, _ in extents), max(below for _, below in extents)

    # nmos tiers from the bottom; the top tier's sources face the starving nmos sources across a strip
    placed_n = []
    for index, (row, indexes) in enumerate(tiers["n"]):
        mirror = (len(tiers["n"]) - 1 - index) % 2 == 0
        above, below = heights(row, mirror)
        y = placed_n[-1].top + CHANNEL + below if placed_n else 0
        placed_n.append(Tier(_place_tier(cell, row, indexes, y, mirror, pitches["n"], f"n{index}_"), y, mirror, above, below))

    # starving nmos row, the inverter nmos beside it lifted clear of the strip, the resistors above
    mns, mn = first["MNS"], first["MN"]
    mns_above, mns_below = _height(mns)
    mns_y = placed_n[-1].top + CHANNEL + mns_below
    mns_top = mns_y + mns_above
    mn_y = mns_y - mns_below + INVERTER_LIFT + _height(mn)[1]
    mn_top = mn_y + _height(mn)[0]
    lowest = max(mns_top + RESISTOR_CLEARANCE, mn_top + BAR_CLEARANCE - (parts - 1) * arrays.FOLD_PITCH)
    fold_top = lowest + (parts - 1) * arrays.FOLD_PITCH + turned.height()
    bar_top = max(fold_top, mn_top) + BAR_CLEARANCE + guard.RING_WIDTH

    # pmos: the starving row on the ntap ring's bottom side, its gates shared with the first tier's across a band
    well = guard.well_margin()
    floor = bar_top + tech.rule("NW.f1") + well + guard.RING_WIDTH + RING_GAP
    mps, mp = first["MPS"], first["MP"]
    mps_above, mps_below = _height(mps)
    mp_above, mp_below = _height(mp, mirror=True)
    # heights relative to the starving pmos Activ centre
    mp_offset = mps_above - INVERTER_DROP - mp_above
    mps_y = floor + max(mps_below, mp_below - mp_offset)
    mp_y = mps_y + mp_offset
    mps_top = mps_y + mps_above
    placed_p = []
    for index, (row, indexes) in enumerate(tiers["p"]):
        mirror = index % 2 == 0
        above, below = heights(row, mirror)
        y = (placed_p[-1].top if placed_p else mps_top) + CHANNEL + below
        placed_p.append(Tier(_place_tier(cell, row, indexes, y, mirror, pitches["p"], f"p{index}_"), y, mirror, above, below))

    # stage columns
    stages = []
    for index, (stage, x) in enumerate(zip(plan.stages, xs)):
        column = columns[index]
        placed = {}
        for role, (rx, ry, mirror) in {
            "MPS": (x, mps_y, False), "MP": (x + invert_u, mp_y, True),
            "MN": (x + invert_u, mn_y, False), "MNS": (x, mns_y, False),
        }.items():
            device = column[role]
            placed[role] = place(cell, device, _centre(device, rx, ry, mirror), f"{stage}_{role.lower()}")
        stages.append(placed)

    # inside each column: starving drain to inverter source through the jog, IN between the inverter gates,
    # OUT left of the inverter drains
    outs = []
    for placed, x in zip(stages, xs):
        jog_x = x + jog_u
        for starve, invert in (("MPS", "MP"), ("MNS", "MN")):
            drain, source = placed[starve].box("D"), placed[invert].box("S")
            drain_y, source_y = tech.snap(drain.center().y), tech.snap(source.center().y)
            via_x = tech.snap(source.right - route.VIA_PAD // 2)
            route.wire(cell, tech.METAL2, (drain.left, drain_y), (jog_x, drain_y), TRACK)
            route.wire(cell, tech.METAL2, (jog_x, drain_y), (jog_x, source_y), TRACK)
            route.wire(cell, tech.METAL2, (jog_x, source_y), (via_x, source_y), TRACK)
            route.via(cell, tech.VIA1, via_x, source_y)
        upper, lower = placed["MP"].box("G"), placed["MN"].box("G")
        in_x = x + invert_u
        for gate in (upper, lower):
            route.via(cell, tech.VIA1, in_x, tech.snap(gate.center().y))
        route.wire(cell, tech.METAL2, (in_x, tech.snap(lower.center().y)), (in_x, tech.snap(upper.center().y)), TRACK)
        out_x = x + out_u
        for role in ("MP", "MN"):
            drain = placed[role].box("D")
            route.wire(cell, tech.METAL2, (out_x, tech.snap(drain.center().y)), (drain.left, tech.snap(drain.center().y)), TRACK)
        top_drain, bottom_drain = placed["MP"].box("D"), placed["MN"].box("D")
        outs.append(route.wire(cell, tech.METAL2, (out_x, tech.snap(bottom_drain.center().y)),
                               (out_x, tech.snap(top_drain.center().y)), TRACK))

    # ring resistors: PLUS to OUT on Metal2, MINUS to the next stage's IN on Metal1; the last one back on Metal5
    gate_wires = []
    ends_of = []
    for index, x in enumerate(xs):
        _, ends = arrays.draw_folded(cell, units[index], parts, x + resistor_u, lowest, plan.resistors[index].name)
        ends_of.append(ends)
        plus_x, plus_y = (tech.snap(value) for value in (ends["PLUS"].center().x, ends["PLUS"].center().y))
        route.via(cell, tech.VIA1, plus_x, plus_y)
        route.wire(cell, tech.METAL2, (x + out_u, plus_y), (plus_x, plus_y), TRACK)
    wrap_y = tech.snap(lowest + (parts - 1) * arrays.FOLD_PITCH // 2 + turned.height() // 2)
    for index, ends in enumerate(ends_of):
        minus_x, minus_y = (tech.snap(value) for value in (ends["MINUS"].center().x, ends["MINUS"].center().y))
        if index < count - 1:
            in_x = xs[index + 1] + invert_u
            gate_wires.append((tech.METAL1, route.wire(cell, tech.METAL1, (minus_x, minus_y), (in_x, minus_y), TRACK)))
            route.via(cell, tech.VIA1, in_x, minus_y)
            continue
        # the net back to the first stage runs on Metal5 over the middle of the resistor bodies, away from the
        # other gate nets, which leave their resistors at the top
        in_x = xs[0] + invert_u
        route.tower(cell, minus_x, minus_y, tech.METAL1, tech.METAL5)
        route.wire(cell, tech.METAL5, (minus_x, minus_y), (minus_x, wrap_y), TRACK)
        gate_wires.append((tech.METAL5, route.wire(cell, tech.METAL5, (minus_x, wrap_y), (in_x, wrap_y), TRACK)))
        route.tower(cell, in_x, wrap_y, tech.METAL2, tech.METAL5)
    wrap_right = tech.snap(ends_of[-1]["MINUS"].center().x)

    # node MIMs on the bar beside each OUT column, bottom plates down to the bar
    bar_y = bar_top - guard.RING_WIDTH // 2
    for index, x in enumerate(xs):
        out_x = x + out_u
        route.via(cell, tech.VIA2, out_x, bar_y)
        island = route.tower(cell, out_x, bar_y, tech.METAL3, tech.TOPMETAL1)
        cap_x = out_x + LOAD_OFFSET
        load = loads[index]
        load_placed = place(cell, load, _centre(load, cap_x, bar_y), plan.loads[index].name)
        route.rect(cell, tech.TOPMETAL1, island + load_placed.box("PLUS"))
        route.tower(cell, cap_x, bar_y, tech.METAL1, tech.METAL5)

    # starving nmos gates on one Metal3 track, the ICTL pin
    gate_vias = []
    for placed in stages:
        device = placed["MNS"]
        gate = device.box("G")
        x = tech.snap(gate.center().x) - _quarter(device.device)
        route.stack(cell, x, tech.snap(gate.center().y), tech.METAL1, tech.METAL3)
        gate_vias.append(x)
    ictl_y = tech.snap(stages[0]["MNS"].box("G").center().y)

    # tier routing: gate bands, diode straps, mirror drains on Metal3 at each tier's drain height
    bands = {"n": [], "p": []}
    for key, placed_tiers in (("n", placed_n), ("p", placed_p)):
        for lower, upper in zip(placed_tiers, placed_tiers[1:]):
            if lower.gates_up() and upper.mirror:
                bands[key].append(_gate_band(cell, lower, upper))
        bottom, top = placed_tiers[0], placed_tiers[-1]
        if key == "n" and bottom.mirror:
            bands[key].append(_gate_band(cell, None, bottom))
        if top.gates_up() and key == "p":
            bands[key].append(_gate_band(cell, top, None))
    # the first pmos tier shares its band with the starving pmos gates
    first_p = placed_p[0]
    straps = [placed["MPS"].box("G") for placed in stages]
    active = first_p.active
    p_band = route.box(cell, tech.METAL1, min(each.box("G").left for each in active), mps_top,
                       max(each.box("G").right for each in active), first_p.bottom)
    for strap in straps:
        # only under the band, never under a dummy's gate
        under = strap & db.Box(p_band.left, strap.bottom, p_band.right, strap.top)
        if not under.empty():
            _extend(cell, under, mps_top)
    for each in active:
        _extend(cell, each.box("G"), mps_top)

    drain_tracks = []
    for key, placed_tiers, biases in (("n", placed_n, plan.nmos), ("p", placed_p, plan.pmos)):
        for tier in placed_tiers:
            vias = []
            for each, index in tier.parts:
                if index is None:
                    continue
                if biases[index].diode:
                    _diode(cell, each)
                    continue
                drain = each.box("D")
                x = tech.snap(each.activ.center().x) + _quarter(each.device)
                route.via(cell, tech.VIA2, x, tech.snap(drain.center().y))
                vias.append(x)
            if vias:
                drain_tracks.append((tech.snap(tier.parts[0][0].box("D").center().y), vias))

    # bias trunks on Metal4: ICTL at the left below the resistors, VBP at the right from the lowest tier to the top
    ictl_x = tech.snap(placed_n[0].active[0].activ.center().x) + _quarter(placed_n[0].active[0].device)
    ictl_low = min(tech.snap(band.center().y) for band in bands["n"])
    for band in bands["n"]:
        route.stack(cell, ictl_x, tech.snap(band.center().y), tech.METAL1, tech.METAL4)
    route.via(cell, tech.VIA3, ictl_x, ictl_y)
    route.wire(cell, tech.METAL4, (ictl_x, ictl_low), (ictl_x, ictl_y), TRACK)
    ictl_track = route.wire(cell, tech.METAL3, (min(gate_vias + [ictl_x]), ictl_y), (max(gate_vias + [ictl_x]), ictl_y), TRACK)

    last_strap = straps[-1]
    vbp_x = tech.snap(last_strap.right - route.VIA_PAD)
    if vbp_x < wrap_right + TRUNK_CLEARANCE:
        raise RingError("the VBP trunk would cross the net back to the first stage; widen the last column")
    vbp_low = min(y for y, _ in drain_tracks) if drain_tracks else tech.snap(last_strap.center().y)
    vbp_high = tech.snap(last_strap.center().y)
    for y, vias in drain_tracks:
        route.wire(cell, tech.METAL3, (min(vias), y), (vbp_x, y), TRACK)
        route.via(cell, tech.VIA3, vbp_x, y)
    route.stack(cell, vbp_x, vbp_high, tech.METAL1, tech.METAL4)
    for band in bands["p"]:
        y = tech.snap(band.center().y)
        x = tech.snap(min(band.right - route.VIA_PAD, vbp_x))
        route.stack(cell, x, y, tech.METAL1, tech.METAL4)
        route.wire(cell, tech.METAL4, (x, y), (vbp_x, y), TRACK)
        vbp_high = max(vbp_high, y)
    vbp_trunk = route.wire(cell, tech.METAL4, (vbp_x, vbp_low), (vbp_x, vbp_high), TRACK)

    # the n-well round the pmos, and the strips between tiers whose sources face each other
    pmos_box = db.Box()
    for placed in stages:
        pmos_box += placed["MPS"].body + placed["MP"].body
    for tier in placed_p:
        for each, _ in tier.parts:
            pmos_box += each.body
    ntap = guard.ring(cell, pmos_box, "ntap", plan.vdd, gap=RING_GAP, pin=False)
    ntap_outer = ntap.box()

    strips = {"n": [], "p": []}
    for key, placed_tiers in (("n", placed_n), ("p", placed_p)):
        for lower, upper in zip(placed_tiers, placed_tiers[1:]):
            if lower.mirror and upper.gates_up():
                strips[key].append((lower, upper, lower.top, upper.bottom))
    strips["n"].append((placed_n[-1], None, placed_n[-1].top, mns_y - mns_below))

    # decoupling MIMs over the tiers, each centred on the strip nearest the middle of its tiers
    def middle_strip(key, placed_tiers):
        centre = (placed_tiers[0].y + placed_tiers[-1].y) // 2
        found = strips[key]
        if not found:
            raise RingError(f"the {'nmos' if key == 'n' else 'pmos'} bias tiers have no tap strip for their MIM's plate")
        return min(found, key=lambda strip: abs((strip[2] + strip[3]) // 2 - centre))

    for key, capacitor, placed_tiers in (("n", plan.decoupling_n, placed_n), ("p", plan.decoupling_p, placed_p)):
        device = make(layout, capacitor.request(), devices, f"{name}_{capacitor.name.lower()}")
        _, _, low, high = middle_strip(key, placed_tiers)
        strip_y = tech.snap((low + high) // 2)
        placed = place(cell, device, _centre(device, 0, strip_y), capacitor.name)
        plate = placed.body
        for step in range(PLATE_TIES):
            x = tech.snap(plate.left + (2 * step + 1) * plate.width() // (2 * PLATE_TIES))
            route.tower(cell, x, strip_y, tech.METAL1, tech.METAL5)
        # top plate through an island on the side that faces the starving row, where it stays inside the rings,
        # down to the nearest gate band of its net on that side
        targets = bands["n"] if key == "n" else bands["p"] + [p_band]
        inward = [band for band in targets if (band.center().y > strip_y) == (key == "n")]
        target = min(inward or targets, key=lambda band: abs(band.center().y - strip_y))
        above = target.center().y > strip_y
        island_y = tech.snap(plate.top + ISLAND_SPACE + route.VIA_PAD if above else plate.bottom - ISLAND_SPACE - route.VIA_PAD)
        pad = route.tower(cell, 0, island_y, tech.METAL4, tech.TOPMETAL1)
        top_plate = placed.box("PLUS")
        if above:
            route.rect(cell, tech.TOPMETAL1, db.Box(pad.left, top_plate.top - pad.width(), pad.right, pad.top))
        else:
            route.rect(cell, tech.TOPMETAL1, db.Box(pad.left, pad.bottom, pad.right, top_plate.bottom + pad.width()))
        band_y = tech.snap(target.center().y)
        route.wire(cell, tech.METAL4, (0, island_y), (0, band_y), TRACK)
        route.stack(cell, 0, band_y, tech.METAL1, tech.METAL4)

    # the substrate ring round everything, with the bar between the resistors and the n-well
    everything = db.Box()
    for layer in (tech.ACTIV, tech.GATPOLY, tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5,
                  tech.TOPMETAL1):
        everything += cell.bbox_per_layer(layout.layer(*layer))
    everything += ntap_outer.enlarged(well, well)
    ptap = guard.ring(cell, everything, "ptap", plan.vss, gap=max(RING_GAP, tech.rule("NW.f1")), pin=False)
    ptap_outer = ptap.box()
    guard.strip(cell, ptap_outer, bar_top)
    for key, outer, kind in (("n", ptap_outer, "ptap"), ("p", ntap_outer, "ntap")):
        for _, _, low, high in strips[key]:
            route.box(cell, tech.METAL1, outer.left, low, outer.right, high)
            guard.strip(cell, outer, tech.snap((low + high + guard.RING_WIDTH) // 2), kind=kind)
    guard.thick_oxide(cell, ptap_outer)

    # rails: sources onto strips and rings, dummies sideways
    for lower, upper, low, high in strips["n"] + strips["p"]:
        for tier, edge in ((lower, low), (upper, high)):
            if tier is None:
                continue
            for each, _ in tier.parts:
                _extend(cell, each.box("S"), edge)
    for placed in stages:
        _extend(cell, placed["MNS"].box("S"), mns_y - mns_below)
        guard.tie(cell, placed["MPS"].box("S"), ntap_outer, "bottom")
    for key, placed_tiers, outer in (("n", placed_n, ptap_outer), ("p", placed_p, ntap_outer)):
        bottom, top = placed_tiers[0], placed_tiers[-1]
        if bottom.gates_up() and key == "n":
            for each, _ in bottom.parts:
                guard.tie(cell, each.box("S"), outer, "bottom")
        if top.mirror and key == "p":
            for each, _ in top.parts:
                guard.tie(cell, each.box("S"), outer, "top")
        # a dummy's gate strap and its step make one Metal1 line wider than 0.3 um along the dummy's whole width,
        # so the steps of two dummies that face each other across a channel keep M1.e apart
        reach = (CHANNEL - tech.rule("M1.e")) // 2
        for tier in placed_tiers:
            for (dummy, _), side in ((tier.parts[0], "left"), (tier.parts[-1], "right")):
                gate = dummy.box("G")
                _tie_dummy(cell, dummy, outer, side, gate.top + reach if tier.gates_up() else gate.bottom - reach)

    # pins
    pins = {
        plan.vdd: (tech.METAL1, guard.side(ntap_outer, "top")),
        plan.vss: (tech.METAL1, guard.side(ptap_outer, "bottom")),
        plan.bias_n: (tech.METAL3, ictl_track),
        plan.bias_p: (tech.METAL4, vbp_trunk),
    }
    for index, out in enumerate(plan.outputs):
        pins[out] = (tech.METAL2, outs[index])
        pins[plan.inputs[(index + 1) % count]] = gate_wires[index]
    for port in plan.ports:
        route.label(cell, *pins[port], port)
    return cell, [ntap, ptap]


def cells(out):
    return {"ring": schematic.SchematicCell(out / "netlist" / "ring.spice", read_plan, draw, circuit)}
