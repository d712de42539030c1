from dataclasses import dataclass

import klayout.db as db

from badtile import arrays, channel, guard, interleave, route, schematic, tech, upright
from badtile.channel import Pin, Slot
from badtile.device import Placed, make, place
from badtile.magic import Request, kind_of
from badtile.mirror import Branch
from badtile.netlist import Circuit
from badtile.pair import Pair

LONGEST_PART = 27
RING_GAP = 600
# body to body in the nmos rows, which have no pSD between their devices to keep apart
NMOS_GAP = 600
# bodies this far apart keep the pmos devices' pSD boxes pSD.b apart
PMOS_GAP = 700
# n-well edge to the nearest Activ below it
BAND_GAP = 700
# body end to the edge of the tap strip that its row's sources reach
RAIL_GAP = 400
# a row's farthest track to the tap strip of the row above
STRIP_CLEARANCE = 600
# lanes of Metal4 trunks beside the pair and between the pair and R_V
LANE = 1200
# the MIM's bottom plate to the tower that takes its top plate down to the O trunk
TOWER_SPACE = 1200
PLATE_STRAP = 1640


class VtoiError(schematic.SchematicError):
    pass


def _take(devices, what, match, path):
    return schematic.take(devices, what, match, path, VtoiError)


def _rail(devices, kind, path):
    return schematic.rail(devices, kind, path, VtoiError)


def _series(devices, start, end, path):
    return schematic.series(devices, start, end, path, VtoiError)


@dataclass(frozen=True)
class Resistor:
    """An rppd of the schematic drawn as `parts` equal upright parts, from net `plus` to net `minus`."""

    device: schematic.Device
    plus: str
    minus: str
    parts: int

    @property
    def part(self):
        return Request("rppd", self.device.w, round(self.device.l / self.parts, 6))


@dataclass(frozen=True)
class Side:
    """One OTA with its pass device, its copy, its compensation and the end of R_V that it drives."""

    drive: schematic.Device
    sense: schematic.Device
    tail: schematic.Device
    sink: schematic.Device
    load: schematic.Device
    diode: schematic.Device
    passing: schematic.Device
    copy: schematic.Device
    cap: schematic.Device
    compensation: tuple

    @property
    def nets(self):
        """Role of each of the side's own nets."""
        return {
            "IN": self.drive.nets["G"], "O": self.drive.nets["D"], "D": self.sense.nets["D"],
            "T": self.drive.nets["S"], "F": self.sense.nets["G"], "X": self.copy.nets["D"],
            "K": self.cap.nets["MINUS"],
        }

    def devices(self):
        return [self.drive, self.sense, self.tail, self.sink, self.load, self.diode, self.passing, self.copy]


@dataclass(frozen=True)
class Plan:
    ports: list
    vdd: str
    vss: str
    bias: str
    diode: schematic.Device
    sides: tuple
    sensing: tuple
    middle: str
    capacitor: schematic.Device
    mirror_diode: schematic.Device
    mirror_output: schematic.Device

    def unit(self):
        """The bias rows' one unit: every device on the bias gate in single fingers."""
        return single(self.diode)

    def pmos_unit(self, device):
        return Request(device.kind, round(device.w / parts(device), 6), device.l, 1)

    def mirror_rows(self):
        diode, output = self.mirror_diode, self.mirror_output
        count = parts(diode)
        unit = Request(diode.kind, round(diode.w / count, 6), diode.l, 1)
        y = diode.nets["D"]
        return [Branch(y, y, count, unit), Branch(output.nets["D"], y, count, unit)]

    def pair(self):
        side = self.sides[0]
        return Pair(single(side.drive), side.drive.ng)

    def mim(self):
        """The compensation MIM as `count` by `count` equal units, the fewest that the generator can draw."""
        return mim_units(self.sides[0].cap)

    def requests(self):
        side = self.sides[0]
        found = [self.unit(), self.pair().unit, self.pmos_unit(side.load), self.pmos_unit(side.passing)]
        found += [branch.request for branch in self.mirror_rows()]
        found += [single(self.capacitor), self.mim()[0]]
        found += [resistor.part for resistor in self.sensing]
        found += [resistor.part for resistor in side.compensation]
        return list(dict.fromkeys(found))


def mim_units(cap):
    """(unit, count) of a MIM drawn as count by count equal units, the fewest no larger than the generator draws."""
    count = int(-(-max(cap.w, cap.l) // kind_of(cap.kind).lmax))
    sides = [cap.w / count, cap.l / count]
    if any(abs(side / (tech.GRID * tech.DBU) - round(side / (tech.GRID * tech.DBU))) > 1e-6 for side in sides):
        raise VtoiError(f"{cap.name}: {cap.w:g} um x {cap.l:g} um does not divide into {count} x {count} on-grid units")
    return Request(cap.kind, round(sides[0], 6), round(sides[1], 6)), count


def single(device):
    return Request(device.kind, round(device.w / device.ng, 6), device.l, 1)


def parts(device):
    """Equal single-finger parts of a pmos or a mirror device: an even number, no fewer than its fingers, none
    wider than the generator's widest finger and each on the grid."""
    most = kind_of(device.kind).finger_wmax
    count = max(2, device.ng + device.ng % 2)
    while count * tech.GRID * tech.DBU <= device.w:
        width = device.w / count
        steps = width / (tech.GRID * tech.DBU)
        if width <= most + 1e-9 and abs(steps - round(steps)) < 1e-6:
            return count
        count += 2
    raise VtoiError(f"{device.name}: w={device.w:g} um cannot be drawn in an even number of on-grid parts")


def _chain(devices, start, end, path):
    resistors = []
    try:
        for device, net in _series(devices, start, end, path):
            resistors.append(Resistor(device, start, net, arrays.split(device.l, LONGEST_PART)))
            start = net
    except ValueError as error:
        raise VtoiError(f"{path}: {error}") from None
    return tuple(resistors)


def _alike(first, second, path):
    """The two sides are drawn as mirror images, so each device must have its partner's size."""
    for one, other in zip(first, second):
        if (one.kind, one.w, one.l, one.ng) != (other.kind, other.w, other.l, other.ng):
            raise VtoiError(f"{path}: {one.name} and {other.name} are drawn as mirror images and must have one size")


def read_plan(path, name="vtoi"):
    """What the layout draws for cell `name` of a schematic netlist, every device found by its role."""
    top = schematic.read(path).cell(name)
    if top.children:
        raise VtoiError(f"{path}: {top.name} must be flat")
    remaining = list(top.devices)
    vdd = _rail(remaining, "sg13_hv_pmos", path)
    vss = _rail(remaining, "sg13_hv_nmos", path)
    p, n = "sg13_hv_pmos", "sg13_hv_nmos"

    def mos(kind, drain=None, gate=None, source=None):
        def match(d):
            return d.kind == kind and all(want is None or d.nets[key] == want
                                          for key, want in (("D", drain), ("G", gate), ("S", source)))
        return match

    # input pairs, one for each source net off the rail, the pair with the earlier input port first
    tails = {}
    for device in remaining:
        if device.kind == n and device.nets["S"] != vss:
            tails.setdefault(device.nets["S"], []).append(device)
    pairs = []
    for net, members in tails.items():
        driven = [d for d in members if d.nets["G"] in top.ports]
        if len(members) != 2 or len(driven) != 1:
            raise VtoiError(f"{path}: the layout draws each OTA's input pair as one device on an input port and one on "
                            f"its feedback net; on {net} the schematic has {', '.join(d.name for d in members)}")
        sense = next(d for d in members if d is not driven[0])
        pairs.append((driven[0], sense))
    if len(pairs) != 2:
        raise VtoiError(f"{path}: the layout draws two OTAs; the schematic has input pairs on {sorted(tails) or 'none'}")
    pairs.sort(key=lambda pair: top.ports.index(pair[0].nets["G"]))
    for pair in pairs:
        drive, sense = pair
        if (drive.w, drive.l, drive.ng) != (sense.w, sense.l, sense.ng):
            raise VtoiError(f"{path}: {drive.name} and {sense.name} are drawn as one matched pair and must have one size")
        for device in pair:
            remaining.remove(device)

    bias_diode = [d for d in remaining if mos(n, source=vss)(d) and d.nets["D"] == d.nets["G"] and d.nets["G"] in top.ports]
    if len(bias_diode) != 1:
        raise VtoiError(f"{path}: the layout draws one nmos diode on an input port as the bias; the schematic has "
                        f"{', '.join(d.name for d in bias_diode) or 'none'}")
    diode = bias_diode[0]
    remaining.remove(diode)
    bias = diode.nets["G"]

    sides = []
    for drive, sense in pairs:
        out, inner, tail_net, feedback = drive.nets["D"], sense.nets["D"], drive.nets["S"], sense.nets["G"]
        tail = _take(remaining, f"the tail on {tail_net}", mos(n, tail_net, bias, vss), path)
        sink = _take(remaining, f"the sink on {feedback}", mos(n, feedback, bias, vss), path)
        load = _take(remaining, f"the pmos load on {out}", mos(p, out, inner, vdd), path)
        load_diode = _take(remaining, f"the pmos diode on {inner}", mos(p, inner, inner, vdd), path)
        passing = _take(remaining, f"the pass device from {out} to {feedback}", mos(p, feedback, out, vdd), path)
        copy = _take(remaining, f"the copy of {passing.name}", mos(p, None, out, vdd), path)
        cap = _take(remaining, f"the compensation MIM on {out}",
                    lambda d, o=out: d.kind == "cap_cmim" and d.nets["PLUS"] == o, path)
        compensation = _chain(remaining, cap.nets["MINUS"], feedback, path)
        for one, other in ((load, load_diode), (passing, copy)):
            if (one.w, one.l, one.ng) != (other.w, other.l, other.ng):
                raise VtoiError(f"{path}: {one.name} and {other.name} are drawn as one matched group and must have "
                                f"one size")
        sides.append(Side(drive, sense, tail, sink, load, load_diode, passing, copy, cap, compensation))
    first, second = sides
    _alike(first.devices() + [first.cap], second.devices() + [second.cap], path)
    if [r.device.l for r in first.compensation] != [r.device.l for r in second.compensation]:
        raise VtoiError(f"{path}: the two compensation chains are drawn as mirror images and must have one length")

    capacitor = [d for d in remaining if d.kind == n and d.nets["D"] == vss and d.nets["S"] == vss]
    if len(capacitor) != 1:
        raise VtoiError(f"{path}: the layout draws one nmos capacitor to {vss}; the schematic has "
                        f"{', '.join(d.name for d in capacitor) or 'none'}")
    capacitor = capacitor[0]
    remaining.remove(capacitor)
    middle = capacitor.nets["G"]
    feedback = [side.nets["F"] for side in sides]
    sensing = _chain(remaining, feedback[0], middle, path) + _chain(remaining, middle, feedback[1], path)
    half = len(sensing) // 2
    if len(sensing) % 2 or [r.device.l for r in sensing[:half]] != [r.device.l for r in sensing[half:][::-1]]:
        raise VtoiError(f"{path}: R_V must have equal halves either side of {middle}")

    copies = [side.nets["X"] for side in sides]
    mirror_diode = [d for d in remaining if mos(n, source=vss)(d) and d.nets["D"] == d.nets["G"] and d.nets["D"] in copies]
    if len(mirror_diode) != 1:
        raise VtoiError(f"{path}: the layout draws one nmos diode on a copy's drain; the schematic has "
                        f"{', '.join(d.name for d in mirror_diode) or 'none'}")
    mirror_diode = mirror_diode[0]
    remaining.remove(mirror_diode)
    y = mirror_diode.nets["D"]
    other = next(net for net in copies if net != y)
    mirror_output = _take(remaining, f"the nmos from {other} on {y}", mos(n, other, y, vss), path)
    if (mirror_output.w, mirror_output.l, mirror_output.ng) != (mirror_diode.w, mirror_diode.l, mirror_diode.ng):
        raise VtoiError(f"{path}: {mirror_diode.name} and {mirror_output.name} must have one size")

    if remaining:
        raise VtoiError(f"{path}: the layout has no place for {', '.join(d.name for d in remaining)}")
    labelled = {vdd, vss, bias, other, *(side.nets["IN"] for side in sides)}
    unknown = [port for port in top.ports if port not in labelled]
    if unknown:
        raise VtoiError(f"{path}: the layout cannot pin {', '.join(unknown)}")

    plan = Plan(top.ports, vdd, vss, bias, diode, tuple(sides), sensing, middle, capacitor, mirror_diode,
                mirror_output)
    odd = [device.name for device in (diode, first.sink, second.sink) if device.ng % 2]
    if odd:
        raise VtoiError(f"{path}: {', '.join(odd)} must have an even number of fingers to lie symmetrically about the axis")
    bias_devices = [diode] + [device for side in sides for device in (side.tail, side.sink)]
    units = {single(device) for device in bias_devices}
    if len(units) != 1:
        names = ", ".join(device.name for device in bias_devices)
        raise VtoiError(f"{path}: {names} are drawn as one unit, so their fingers must have one size")
    try:
        plan.requests()
        plan.pair()
    except ValueError as error:
        raise VtoiError(f"{path}: {error}") from None
    return plan


def _units(device, request, count=None):
    """(label, request, nets) of each part of a device."""
    nets = {key: device.nets[key] for key in "DGS"}
    return [(f"{device.name}_{index + 1}", request, nets) for index in range(count or device.ng)]


def _dummy(request, rail):
    return ("DUMMY", request, {"D": rail, "G": rail, "S": rail})


def _interleaved(first, second):
    """Parts of two devices of one count, each symmetric about the middle (A B B A)."""
    order = interleave.balanced([len(first), len(second)], (0, 1))
    taken = [iter(first), iter(second)]
    return [next(taken[index]) for index in order]


def _bias_slots(plan):
    """The bias row left to right: a dummy, the first tail, MB and the sinks about one centre with the sinks'
    second moments equal, the second tail and a dummy."""
    unit = plan.unit()
    first, second = plan.sides
    core = [plan.diode, first.sink, second.sink]
    parts_of = [iter(_units(device, unit)) for device in core]
    middle = [next(parts_of[index]) for index in interleave.balanced([device.ng for device in core], (1, 2))]
    return ([_dummy(unit, plan.vss)] + _units(first.tail, unit) + middle + _units(second.tail, unit)
            + [_dummy(unit, plan.vss)])


def _mirror_slots(plan):
    diode, output = plan.mirror_rows()
    return ([_dummy(diode.request, plan.vss)]
            + _interleaved(_units(plan.mirror_diode, diode.request, diode.count),
                           _units(plan.mirror_output, output.request, output.count))
            + [_dummy(output.request, plan.vss)])


def _capacitor_slots(plan):
    return _units(plan.capacitor, single(plan.capacitor))


def _pmos_slots(plan, side):
    """One side's pmos row from the cell's edge inwards: the loads, then the pass device with its copy."""
    load, passing = plan.pmos_unit(side.load), plan.pmos_unit(side.passing)
    loads = _interleaved(_units(side.load, load, parts(side.load)), _units(side.diode, load, parts(side.diode)))
    passes = _interleaved(_units(side.passing, passing, parts(side.passing)), _units(side.copy, passing, parts(side.copy)))
    return [_dummy(load, plan.vdd)] + loads + passes + [_dummy(passing, plan.vdd)]


def _slots(row, wrapped, prefix=""):
    slots = []
    count = 0
    for label, request, nets in row:
        if label == "DUMMY":
            count += 1
            label = f"DUMMY_{prefix}{nets['S']}_{count}"
        slots.append(Slot(label, wrapped[request] if wrapped else request, nets))
    return slots


def _resistor_parts(resistors, rail, start_top, wrapped, prefix):
    """(request or device, top net, bottom net, name) of every upright part of a series chain, a dummy at each end."""
    parts = []
    for resistor in resistors:
        sides = arrays.chain_nets(resistor.plus, resistor.minus, resistor.parts, start_top)
        for index, (top, bottom) in enumerate(sides):
            request = resistor.part
            parts.append((wrapped[request] if wrapped else request, top, bottom, f"{resistor.device.name}_{index + 1}"))
        start_top = sides[-1][0] == resistor.minus
    first, last = resistors[0].part, resistors[-1].part
    ends = [(wrapped[r] if wrapped else r, rail, rail, f"DUMMY_{prefix}R{k}") for k, r in ((1, first), (2, last))]
    return [ends[0]] + parts + [ends[1]]


def _pair_rows(plan, side):
    nets = side.nets
    return plan.pair().rows_on(nets["O"], nets["IN"], nets["D"], nets["F"], nets["T"], plan.vss)


def circuit(name, plan):
    netlist = Circuit(name, list(plan.ports))

    def add_row(slots, bulk):
        for slot in slots:
            r = slot.device
            netlist.add(slot.name, r.kind, r.w, r.l, r.nf, d=slot.nets["D"], g=slot.nets["G"], s=slot.nets["S"], b=bulk)

    for number, side in enumerate(plan.sides, 1):
        add_row(_slots(_pmos_slots(plan, side), None, f"{number}_"), plan.vdd)
        rows = _pair_rows(plan, side)
        upper, lower = rows.pattern()
        taken = {}
        for index in upper + lower:
            branch = rows.branches[index]
            device = side.drive if branch.drain == side.nets["O"] else side.sense
            taken[device.name] = taken.get(device.name, 0) + 1
            r = branch.request
            netlist.add(f"{device.name}_{taken[device.name]}", r.kind, r.w, r.l, r.nf, d=branch.drain, g=branch.gate,
                        s=rows.source, b=plan.vss)
        unit = plan.pair().unit
        for index in range(4):
            netlist.add(f"DUMMY_PAIR{number}_{index + 1}", unit.kind, unit.w, unit.l, unit.nf,
                        d=plan.vss, g=plan.vss, s=plan.vss, b=plan.vss)
        for request, top, bottom, label in _resistor_parts(side.compensation, plan.vss, True, None, f"{number}_"):
            netlist.add(label, "rppd", request.w, request.l, plus=top, minus=bottom, bulk=plan.vss)
        mim, count = plan.mim()
        for index in range(count * count):
            netlist.add(f"{side.cap.name}_{index + 1}", "cap_cmim", mim.w, mim.l,
                        plus=side.cap.nets["PLUS"], minus=side.cap.nets["MINUS"])
    add_row(_slots(_capacitor_slots(plan), None), plan.vss)
    add_row(_slots(_bias_slots(plan), None, "B"), plan.vss)
    add_row(_slots(_mirror_slots(plan), None, "M"), plan.vss)
    for request, top, bottom, label in _resistor_parts(plan.sensing, plan.vss, False, None, "V"):
        netlist.add(label, "rppd", request.w, request.l, plus=top, minus=bottom, bulk=plan.vss)
    return netlist


def _pair_tracks(halves, rows):
    """Each net's Metal3 tracks in the pair's frame as (y, left, right); the lower half carries the partner of each
    net of the upper."""
    swap = rows.swap()
    found = {}
    for half in halves:
        for (_, net), box in half.tracks.items():
            turned = box.transformed(half.trans)
            carried = net if half is halves[0] else swap[net]
            found.setdefault(carried, []).append((tech.snap(turned.center().y), turned.left, turned.right))
    return found


def _pair_gaps(halves):
    """x of the gaps between neighbouring slots of the upper row, in the pair's frame, left to right."""
    xs = sorted(tech.snap(each.activ.transformed(halves[0].trans).center().x) for each in halves[0].placed)
    return [tech.snap((a + b) // 2, 2 * tech.GRID) for a, b in zip(xs, xs[1:])]


def _mim(view, device, count, right, top, o_x, name):
    """count x count MIM units with their top plates and bottom plates joined, the array's right edge at `right`
    and its top at `top`; the top plate leaves to a tower at o_x on the right. Returns (bottom plate box, the
    tower's height)."""
    plate = device.terminals["MINUS"][1]
    pitch = plate.width() + arrays.metal5_space(plate)
    width = (count - 1) * pitch + plate.width()
    left = right - width
    placed = []
    for row in range(count):
        for column in range(count):
            x = left + column * pitch + plate.width() // 2
            y = top - row * pitch - plate.height() // 2
            middle = device.activ.center()
            placed.append(place(view, device, db.Trans(x - middle.x, y - middle.y), f"{name}_{len(placed) + 1}"))
    bottoms = [each.box("MINUS") for each in placed]
    tops = [each.box("PLUS") for each in placed]
    # plates joined across the gaps on their own metals
    for boxes, metal, strap in ((bottoms, tech.METAL5, 4 * route.VIA_PAD), (tops, tech.TOPMETAL1, PLATE_STRAP)):
        for a in boxes:
            for b in boxes:
                if b.left > a.right and abs(b.center().y - a.center().y) < route.VIA_PAD:
                    y = tech.snap(a.center().y)
                    route.box(view, metal, a.right - strap, y - strap // 2, b.left + strap, y + strap // 2)
                if b.bottom > a.top and abs(b.center().x - a.center().x) < route.VIA_PAD:
                    x = tech.snap(a.center().x)
                    route.box(view, metal, x - strap // 2, a.top - strap, x + strap // 2, b.bottom + strap)
    outline = db.Box()
    for box in bottoms:
        outline += box
    # top plate out to a tower right of the bottom plate
    upper = max(tops, key=lambda box: (box.center().y, box.center().x))
    tower_y = tech.snap(upper.center().y)
    route.box(view, tech.TOPMETAL1, upper.right - PLATE_STRAP, tower_y - PLATE_STRAP // 2, o_x + PLATE_STRAP // 2,
              tower_y + PLATE_STRAP // 2)
    route.tower(view, o_x, tower_y, tech.METAL4, tech.TOPMETAL1)
    return outline, tower_y


def _as_roles(slots, side, rails):
    """Slots with each of a side's nets named by its role, so that both sides are drawn alike."""
    role = {net: key for key, net in side.nets.items()}
    return [Slot(slot.name, slot.device, {key: net if net in rails else role[net] for key, net in slot.nets.items()})
            for slot in slots]


def _resistor_ends(placed, parts, rail):
    """Pins of the chain ends of placed upright parts (neither the rail nor joined to a neighbour), and the pads on
    the rail."""
    ends, rails = [], []
    for index, (each, (_, top, bottom, _)) in enumerate(zip(placed, parts)):
        for terminal, net, column in (("PLUS", top, 1), ("MINUS", bottom, 2)):
            joined = any(0 <= other < len(parts) and parts[other][column] == net for other in (index - 1, index + 1))
            pad = each.box(terminal)
            if net == rail:
                rails.append(pad)
            elif not joined:
                ends.append(Pin(net, tech.snap(pad.center().x), tech.snap(pad.center().y), terminal == "PLUS"))
    return ends, rails


def _track(channel_, net, edge):
    y = channel_.y(net, edge)
    left, right = channel_.spans[net]
    half = upright.TRACK // 2
    return db.Box(left - half, y - half, right + half, y + half)


def draw(layout, name, plan, devices):
    cell = layout.create_cell(name)
    first, second = plan.sides
    views = [route.Turned(cell, db.Trans()), route.Turned(cell, db.Trans.M90)]
    pair = plan.pair()
    wrapped = {request: make(layout, request, devices, f"{name}_{index}")
               for index, request in enumerate(plan.requests()) if request != pair.unit}
    rails = {plan.vdd, plan.vss}
    taps = {}

    def tap(role, y):
        taps.setdefault(role, []).append(y)

    # the pair as MatchedRows draws it, measured apart to place everything round it
    rows = pair.rows_on("O", "IN", "D", "F", "T", plan.vss)
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    trial = scratch.create_cell("pair")
    halves = rows.draw(scratch, trial, "pair", devices)
    pair_box = trial.bbox()
    pair_outer = pair_box.enlarged(RING_GAP + guard.RING_WIDTH, RING_GAP + guard.RING_WIDTH)
    for half in halves:
        rows.tie(half, pair_outer)
    pair_tracks = _pair_tracks(halves, rows)
    gaps = _pair_gaps(halves)
    bar_y = tech.snap(halves[0].bar.transformed(halves[0].trans).center().y)
    middle = len(gaps) // 2
    if len(gaps) < 4 or gaps[middle] != 0:
        raise VtoiError("the pair's upper row needs a gap on its centre and two either side of it")

    # x positions in the first side's frame; the second side is its mirror image about the axis
    sensing = _resistor_parts(plan.sensing, plan.vss, False, wrapped, "V")
    rv_left = -(len(sensing) - 1) * arrays.FOLD_PITCH // 2
    rv_half = -rv_left + sensing[0][0].body.width() // 2
    x_trunk = -(rv_half + LANE)
    pair_half = pair_outer.width() // 2
    px = tech.snap(-(rv_half + 2 * LANE + pair_half), 2 * tech.GRID)
    trunk_x = {"X": x_trunk, "F": px + gaps[middle - 1], "T": px, "D": px + gaps[middle + 1], "O": px + gaps[middle + 2],
               "K": px - pair_half - LANE}
    for role, x in trunk_x.items():
        if role in "DFO":
            net_tracks = pair_tracks[role]
            if not any(left + route.VIA_PAD <= x - px <= right - route.VIA_PAD for _, left, right in net_tracks):
                raise VtoiError(f"the {role} trunk misses every track of its net in the pair")

    # pmos rows, from the cell's edge to the axis: the loads, then the pass devices and their copies
    pmos = _as_roles(_slots(_pmos_slots(plan, first), wrapped), first, rails)
    pmos_left = -(PMOS_GAP // 2) - upright.row_width(pmos, PMOS_GAP)
    pmos_height = upright.row_height(pmos)
    placed_p = upright.place_row(None, pmos, pmos_left, -pmos_height, PMOS_GAP)
    reach = {role: trunk_x[role] for role in "ODFX"}
    pins = [pin for placed, slot in placed_p for pin in upright.pins(placed, slot, plan.vdd, False)]
    pmos_channel = channel.Channel(pins, False, reach)
    enclosed = db.Box(pmos_left, -pmos_height - pmos_channel.depth, -pmos_left, 0)
    ntap = guard.ring(cell, enclosed, "ntap", plan.vdd, gap=RING_GAP, pin=False)
    ntap_outer = ntap.box()
    for view in views:
        for placed, slot in upright.place_row(view, pmos, pmos_left, -pmos_height, PMOS_GAP):
            upright.tie(view, placed, slot, plan.vdd, ntap_outer.top - guard.RING_WIDTH // 2)
        for role, y in pmos_channel.draw(view, -pmos_height).items():
            if view is views[0]:
                tap(role, y)

    # pairs under the n-well, R_V on the axis between them
    band_top = ntap_outer.bottom - guard.well_margin() - BAND_GAP
    py = band_top - pair_outer.top
    pair_frames = []
    for number, (view, side) in enumerate(zip(views, plan.sides), 1):
        pair_view = route.Turned(view, db.Trans(px, py))
        drawn = rows.draw(layout, pair_view, f"{name}_pair{number}", devices)
        for half in drawn:
            rows.tie(half, pair_outer)
        whole = view.trans * db.Trans(px, py)
        pair_frames.append(guard.ring(cell, pair_box.transformed(whole), "ptap", plan.vss, gap=RING_GAP, pin=False))
        route.label(cell, tech.METAL3, drawn[0].tracks["G", "IN"].transformed(whole), side.nets["IN"])
        for role in "DFO":
            y = next(y for y, left, right in pair_tracks[role]
                     if left + route.VIA_PAD <= trunk_x[role] - px <= right - route.VIA_PAD)
            route.via(view, tech.VIA3, trunk_x[role], py + y)
            if number == 1:
                tap(role, py + y)
        route.stack(view, trunk_x["T"], py + bar_y, tech.METAL1, tech.METAL4)
        if number == 1:
            tap("T", py + bar_y)

    rv_placed = arrays.draw_upright(cell, sensing, rv_left, py)
    rv_ends, rv_rails = _resistor_ends(rv_placed, sensing, plan.vss)
    # RM is where the two middle parts meet, on the axis
    joint = [(a.box("MINUS"), b.box("MINUS")) for a, b, left, right in zip(rv_placed, rv_placed[1:], sensing, sensing[1:])
             if left[2] == right[2] == plan.middle]
    if len(joint) != 1 or any(pin.up for pin in rv_ends):
        raise VtoiError(f"R_V's ends and {plan.middle} must lie at the bottom of its parts, over the channel under it")
    a, b = joint[0]
    rm_joint = (a + b, tech.snap(a.center().y))
    # R_V's dummies strapped sideways to the pair rings
    ring_inner = px + pair_half - guard.RING_WIDTH // 2
    for pad in rv_rails:
        edge = ring_inner if pad.center().x < 0 else -ring_inner
        route.box(cell, tech.METAL1, min(edge, pad.left), pad.bottom, max(edge, pad.right), pad.top)

    # the common-mode capacitor in one row under the pairs, its gates and R_V's ends on one channel above it
    first_f, second_f = first.nets["F"], second.nets["F"]
    capacitor = _slots(_capacitor_slots(plan), wrapped)
    capacitor_left = -upright.row_width(capacitor, NMOS_GAP) // 2
    capacitor_height = upright.row_height(capacitor)
    trial_c = upright.place_row(None, capacitor, capacitor_left, 0, NMOS_GAP)
    pins = [pin for placed, slot in trial_c for pin in upright.pins(placed, slot, plan.vss, True)]
    # RM drops where a gate of its own does, if one lies over the joint, so that the two vias do not crowd
    joint, joint_y = rm_joint
    over = [pin.x for pin in pins if joint.left + route.VIA_PAD // 2 <= pin.x <= joint.right - route.VIA_PAD // 2]
    rv_ends.append(Pin(plan.middle, over[0] if over else tech.snap(joint.center().x), joint_y, False))
    centre_reach = {first_f: trunk_x["F"], second_f: -trunk_x["F"]}
    depth = channel.Channel(pins + rv_ends, True, centre_reach).depth
    above = min(py + pair_outer.bottom, min(pin.y for pin in rv_ends) - route.VIA_PAD)
    capacitor_top = tech.snap(above - depth) - 2 * tech.GRID
    capacitor_bottom = capacitor_top - capacitor_height
    placed_c = upright.place_row(cell, capacitor, capacitor_left, capacitor_bottom, NMOS_GAP)
    pins = [pin for placed, slot in placed_c for pin in upright.pins(placed, slot, plan.vss, True)]
    for net, y in channel.Channel(pins + rv_ends, True, centre_reach).draw(cell, capacitor_top).items():
        tap("F", y)
    capacitor_rail = capacitor_bottom - RAIL_GAP - guard.RING_WIDTH // 2
    for placed, slot in placed_c:
        upright.tie(cell, placed, slot, plan.vss, capacitor_rail)

    # the bias row: tails at its ends, MB and the sinks about the axis, gates and drains on one channel above
    bias = _slots(_bias_slots(plan), wrapped, "B")
    bias_left = -upright.row_width(bias, NMOS_GAP) // 2
    bias_height = upright.row_height(bias)
    bias_reach = dict(centre_reach)
    bias_reach.update({first.nets["T"]: trunk_x["T"], second.nets["T"]: -trunk_x["T"]})
    trial_b = upright.place_row(None, bias, bias_left, 0, NMOS_GAP)
    pins = [pin for placed, slot in trial_b for pin in upright.pins(placed, slot, plan.vss, True)]
    depth = channel.Channel(pins, True, bias_reach).depth
    bias_top = tech.snap(capacitor_rail - guard.RING_WIDTH // 2 - STRIP_CLEARANCE - depth) - 2 * tech.GRID
    bias_bottom = bias_top - bias_height
    placed_b = upright.place_row(cell, bias, bias_left, bias_bottom, NMOS_GAP)
    pins = [pin for placed, slot in placed_b for pin in upright.pins(placed, slot, plan.vss, True)]
    bias_channel = channel.Channel(pins, True, bias_reach)
    for net, y in bias_channel.draw(cell, bias_top).items():
        tap("T" if net in (first.nets["T"], second.nets["T"]) else "F", y)
    route.label(cell, tech.METAL3, _track(bias_channel, plan.bias, bias_top), plan.bias)
    bias_rail = bias_bottom - RAIL_GAP - guard.RING_WIDTH // 2
    for placed, slot in placed_b:
        upright.tie(cell, placed, slot, plan.vss, bias_rail)

    # the subtracting mirror on the axis under the bias row, the compensation resistors either side of it
    band_top = bias_rail - guard.RING_WIDTH // 2 - STRIP_CLEARANCE
    mirror = _slots(_mirror_slots(plan), wrapped, "M")
    mirror_width = upright.row_width(mirror, NMOS_GAP)
    mirror_left = -mirror_width // 2
    mirror_height = upright.row_height(mirror)
    mirror_reach = {first.nets["X"]: trunk_x["X"], second.nets["X"]: -trunk_x["X"]}
    trial_m = upright.place_row(None, mirror, mirror_left, 0, NMOS_GAP)
    pins = [pin for placed, slot in trial_m for pin in upright.pins(placed, slot, plan.vss, True)]
    depth = channel.Channel(pins, True, mirror_reach).depth
    mirror_top = tech.snap(band_top - depth) - 2 * tech.GRID
    mirror_bottom = mirror_top - mirror_height
    placed_m = upright.place_row(cell, mirror, mirror_left, mirror_bottom, NMOS_GAP)
    pins = [pin for placed, slot in placed_m for pin in upright.pins(placed, slot, plan.vss, True)]
    mirror_channel = channel.Channel(pins, True, mirror_reach)
    for net, y in mirror_channel.draw(cell, mirror_top).items():
        tap("X", y)
    output = first.nets["X"]
    route.label(cell, tech.METAL3, _track(mirror_channel, output, mirror_top), output)

    compensation = _resistor_parts(first.compensation, plan.vss, True, wrapped, "C")
    ends_of = {first.cap.nets["MINUS"]: "K", first.nets["F"]: "F"}
    tallest = max(device.body.height() for device, _, _, _ in compensation)
    rc_right = mirror_left - LANE - compensation[-1][0].body.width() // 2
    rc_left = rc_right - (len(compensation) - 1) * arrays.FOLD_PITCH
    trial_r = [Placed(device, db.Trans(rc_left + index * arrays.FOLD_PITCH - device.activ.center().x,
                                       -device.activ.center().y), label)
               for index, (device, _, _, label) in enumerate(compensation)]
    ends, _ = _resistor_ends(trial_r, compensation, plan.vss)
    if any(not pin.up for pin in ends):
        raise VtoiError("an end of a compensation chain lies at the bottom of its part, away from its channel")
    rc_reach = {"K": trunk_x["K"], "F": trunk_x["F"]}
    depth = channel.Channel([Pin(ends_of[pin.net], pin.x, pin.y, True) for pin in ends], True, rc_reach).depth
    rc_middle = tech.snap(band_top - depth - tallest // 2) - 2 * tech.GRID
    rc_rails = []
    for view in views:
        placed_r = arrays.draw_upright(view, compensation, rc_left, rc_middle)
        ends, rail_pads = _resistor_ends(placed_r, compensation, plan.vss)
        rc_rails.append((view, rail_pads))
        top_edge = rc_middle + tallest // 2
        found = channel.Channel([Pin(ends_of[pin.net], pin.x, pin.y, True) for pin in ends], True, rc_reach).draw(view, top_edge)
        if view is views[0]:
            for role, y in found.items():
                tap(role, y)

    # MIMs over each side's pmos and pair, their top plates down to the O trunk at a tower, bottom plates down to K
    mim, count = plan.mim()
    mim_device = wrapped[mim]
    for number, view in enumerate(views, 1):
        outline, tower_y = _mim(view, mim_device, count, trunk_x["O"] - TOWER_SPACE, ntap_outer.top,
                                trunk_x["O"], f"CC{number}")
        # a tab under the bottom plate's lower edge, out to the K trunk wherever that lies
        k_y = outline.bottom - route.VIA_PAD
        tab = db.Box(trunk_x["K"] - route.VIA_PAD, k_y - route.VIA_PAD, trunk_x["K"] + route.VIA_PAD, outline.bottom + route.VIA_PAD)
        corner = db.Box(outline.left, k_y - route.VIA_PAD, outline.left + 2 * route.VIA_PAD, outline.bottom + route.VIA_PAD)
        route.rect(view, tech.METAL5, tab + corner)
        route.tower(view, trunk_x["K"], k_y, tech.METAL4, tech.METAL5)
        if number == 1:
            tap("O", tower_y)
            tap("K", k_y)

    # the substrate ring round everything, symmetric about the axis
    everything = db.Box()
    # pSD counts too, because the rppd's implant reaches past its poly toward the ring's own
    for layer in (tech.ACTIV, tech.GATPOLY, tech.PSD, tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4,
                  tech.METAL5, tech.TOPMETAL1):
        everything += cell.bbox_per_layer(layout.layer(*layer))
    everything += ntap_outer.enlarged(guard.well_margin(), guard.well_margin())
    reach_x = max(-everything.left, everything.right)
    everything = db.Box(-reach_x, everything.bottom, reach_x, everything.top)
    ptap = guard.ring(cell, everything, "ptap", plan.vss, gap=max(RING_GAP, tech.rule("NW.f1")), pin=False)
    ptap_outer = ptap.box()
    floor = ptap_outer.bottom + guard.RING_WIDTH // 2
    for placed, slot in placed_m:
        upright.tie(cell, placed, slot, plan.vss, floor)
    for view, pads in rc_rails:
        for pad in pads:
            channel.tie_down(view, pad, floor)
    for rail in (capacitor_rail, bias_rail):
        guard.strip(cell, ptap_outer, rail + guard.RING_WIDTH // 2)
    for view in views:
        side_x = ptap_outer.left + guard.RING_WIDTH // 2
        route.box(view, tech.METAL1, side_x, py - route.VIA_PAD, px - pair_half + guard.RING_WIDTH // 2, py + route.VIA_PAD)
        channel.trunks(view, {role: heights for role, heights in taps.items()}, trunk_x)
    guard.thick_oxide(cell, ptap_outer)

    route.label(cell, tech.METAL1, guard.side(ntap_outer, "top"), plan.vdd)
    route.label(cell, tech.METAL1, guard.side(ptap_outer, "bottom"), plan.vss)
    return cell, [ntap] + pair_frames + [ptap]


def cells(out):
    return {"vtoi": schematic.SchematicCell(out / "netlist" / "vtoi.spice", read_plan, draw, circuit)}
