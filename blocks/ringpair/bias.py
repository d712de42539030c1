from dataclasses import dataclass

import klayout.db as db

from badtile import arrays, channel, guard, interleave, route, schematic, tech
from badtile.channel import Pin, Slot
from badtile.device import make, place
from badtile.magic import Request
from badtile.mirror import Branch, MatchedRows
from badtile.netlist import Circuit

RING_GAP = 600
# the n-well rings of the copy mirror and of the other pmos lie this close, so their wells merge
RING_ABUT = 400
# n-well edge to the nearest Activ below it
BAND_GAP = 700
# chain to pmos row, resistors to nmos row
SIDE_GAP = 1500
# body to body in the nmos row, which has no pSD between its devices to keep apart
NMOS_GAP = 600
TRUNK_CLEARANCE = 1500
LONGEST_PART = 19
# series start-up devices a column, about the height of the pmos row beside which they lie
CHAIN_ROWS = 8
PLATE_STRAP = 1640


class BiasError(schematic.SchematicError):
    pass


def _take(devices, what, match, path):
    return schematic.take(devices, what, match, path, BiasError)


def _rail(devices, kind, path):
    return schematic.rail(devices, kind, path, BiasError)


def _series(devices, start, end, path):
    return schematic.series(devices, start, end, path, BiasError)


@dataclass(frozen=True)
class Resistor:
    """An rppd of the schematic drawn as `parts` equal upright parts."""

    device: schematic.Device
    plus: str
    minus: str
    parts: int

    @property
    def part(self):
        return Request("rppd", self.device.w, round(self.device.l / self.parts, 6))


@dataclass(frozen=True)
class Plan:
    ports: list
    vdd: str
    vss: str
    nets: dict
    mirror_diode: schematic.Device
    mirror_outputs: list
    cap: schematic.Device
    unit: schematic.Device
    mirrored: schematic.Device
    units: int
    pmos: list
    nmos: list
    chain: list
    resistors: list

    def rows(self):
        """The copy mirror as matched rows: every device a branch of its own ng parts, outputs of one unit width
        matched in pairs in port order."""
        diode = self.mirror_diode
        pr = self.nets["PR"]
        branches = [Branch(pr, pr, diode.ng, _part(diode))]
        branches += [Branch(device.nets["D"], pr, device.ng, _part(device)) for device in self.mirror_outputs]
        partners = list(range(len(branches)))
        waiting = {}
        for index in range(1, len(branches)):
            key = branches[index].request
            other = waiting.pop(key, None)
            if other is None:
                waiting[key] = index
            else:
                partners[index], partners[other] = other, index
        return MatchedRows(tuple(branches), self.vdd, self.vdd, tuple(partners))

    def arrangement(self):
        """Unit index (0 the diode, 1 the mirrored device) of the beta multiplier's nmos row, about one centre."""
        return interleave.tiers([1, self.units], 1)[0]

    def requests(self):
        found = list(self.rows().requests())
        found += [self.unit.request(), self.cap.request(), self.chain[0].request()]
        found += [device.request() for device in self.pmos + self.nmos]
        found += [resistor.part for resistor in self.resistors]
        return list(dict.fromkeys(found))


def _part(device):
    return Request(device.kind, round(device.w / device.ng, 6), device.l, 1)


def read_plan(path, name="bias"):
    """What the layout draws for cell `name` of a schematic netlist, every device found by its role."""
    top = schematic.read(path).cell(name)
    if top.children:
        raise BiasError(f"{path}: {top.name} must be flat")
    remaining = list(top.devices)
    vdd = _rail(remaining, "sg13_hv_pmos", path)
    vss = _rail(remaining, "sg13_hv_nmos", path)
    ports = set(top.ports)

    def mos(kind, drain=None, gate=None, source=None):
        def match(d):
            return d.kind == kind and all(want is None or d.nets[key] == want
                                          for key, want in (("D", drain), ("G", gate), ("S", source)))
        return match

    p, n = "sg13_hv_pmos", "sg13_hv_nmos"
    outputs = [d for d in remaining if d.kind == p and d.nets["D"] in ports and d.nets["S"] == vdd]
    gates = {d.nets["G"] for d in outputs}
    if not outputs or len(gates) != 1:
        raise BiasError(f"{path}: the copy mirror needs pmos outputs on ports with one gate net, found "
                        f"{', '.join(d.name for d in outputs) or 'none'}")
    pr = gates.pop()
    outputs.sort(key=lambda d: top.ports.index(d.nets["D"]))
    for device in outputs:
        remaining.remove(device)
    diode = _take(remaining, f"the pmos diode on {pr}", mos(p, pr, pr, vdd), path)
    cap = _take(remaining, f"the capacitor from {pr} to {vdd}",
                lambda d: d.kind == "cap_cmim" and d.nets == {"PLUS": pr, "MINUS": vdd}, path)

    # beta multiplier
    mn1 = _take(remaining, "the nmos diode of the beta multiplier",
                lambda d: d.kind == n and d.nets["D"] == d.nets["G"] and d.nets["S"] == vss, path)
    na = mn1.nets["G"]
    mn2 = _take(remaining, f"the nmos on {na} over the resistor", lambda d: mos(n, gate=na)(d) and d.nets["S"] != vss, path)
    pa, rs = mn2.nets["D"], mn2.nets["S"]
    msp = _take(remaining, f"the nmos from {pr} on {na}", mos(n, pr, na, vss), path)
    mpa = _take(remaining, f"the pmos diode on {pa}", mos(p, pa, pa, vdd), path)
    mpb = _take(remaining, f"the pmos from {na} on {pa}", mos(p, na, pa, vdd), path)
    if (mn2.l, mn2.kind) != (mn1.l, mn1.kind) or mn2.w * mn1.ng != mn1.w * mn2.ng or mn2.ng % mn1.ng:
        raise BiasError(f"{path}: {mn2.name} must be a whole number of {mn1.name}'s fingers")
    units = mn2.ng // mn1.ng

    # gate-source loop
    msc = _take(remaining, f"the nmos from {pr} beside {msp.name}", mos(n, pr, None, vss), path)
    ca = msc.nets["G"]
    mc1 = _take(remaining, f"the nmos on {ca}", mos(n, None, ca, vss), path)
    cb = mc1.nets["D"]
    mc2 = _take(remaining, f"the nmos from {ca} on {cb}", mos(n, None, cb, ca), path)
    cp = mc2.nets["D"]
    mpc = _take(remaining, f"the pmos diode on {cp}", mos(p, cp, cp, vdd), path)
    mpf = _take(remaining, f"the pmos from {cb} on {cp}", mos(p, cb, cp, vdd), path)

    # start-up
    mua = _take(remaining, f"the start-up pmos on {pa}", mos(p, None, pa, vdd), path)
    sx = mua.nets["D"]
    muc = _take(remaining, f"the start-up pmos from {sx} on {cp}", mos(p, None, cp, sx), path)
    su = muc.nets["D"]
    mka = _take(remaining, f"the pmos from {na} on {su}", mos(p, na, su, vdd), path)
    mkc = _take(remaining, f"the pmos from {cb} on {su}", mos(p, cb, su, vdd), path)
    chain, net = [], su
    while True:
        step = [d for d in remaining if mos(p, None, vss, net)(d)]
        if len(step) != 1:
            break
        remaining.remove(step[0])
        chain.append(step[0])
        net = step[0].nets["D"]
    if not chain:
        raise BiasError(f"{path}: no pmos chain with gates on {vss} from {su}")
    _alike = {(d.w, d.l, d.ng) for d in chain}
    if len(_alike) != 1:
        raise BiasError(f"{path}: the layout draws the start-up chain alike; the schematic gives {sorted(_alike)}")
    sb = net

    resistors = []
    try:
        for start in (rs, ca, sb):
            for device, end in _series(remaining, start, vss, path):
                plus, minus = (start, end) if device.nets["PLUS"] == start else (end, start)
                resistors.append(Resistor(device, start, end, arrays.split(device.l, LONGEST_PART)))
                start = end
    except ValueError as error:
        raise BiasError(f"{path}: {error}") from None
    if remaining:
        raise BiasError(f"{path}: the layout has no place for {', '.join(d.name for d in remaining)}")
    unknown = [port for port in top.ports if port not in {vdd, vss} | {d.nets["D"] for d in outputs}]
    if unknown:
        raise BiasError(f"{path}: the layout cannot pin {', '.join(unknown)}")

    nets = {"PR": pr, "NA": na, "PA": pa, "RS": rs, "CA": ca, "CB": cb, "CP": cp, "SX": sx, "SU": su, "SB": sb}
    plan = Plan(top.ports, vdd, vss, nets, diode, outputs, cap, mn1, mn2, units,
                [mpa, mpb, mpc, mpf, mua, muc, mka, mkc], [msp, mc2, mc1, msc], chain, resistors)
    try:
        plan.rows()
        plan.arrangement()
        plan.requests()
    except ValueError as error:
        raise BiasError(f"{path}: {error}") from None
    return plan


def _slots(plan, wrapped):
    """The pmos row and the nmos row as slots, a dummy copying its neighbour at the ends of each group."""
    def slot(device, nets=None):
        return (device.name, device.request(), nets or {key: device.nets[key] for key in "DGS"})

    def dummy(request, rail):
        return ("DUMMY", request, {"D": rail, "G": rail, "S": rail})

    mpa, mpb, mpc, mpf, mua, muc, mka, mkc = plan.pmos
    pmos = [dummy(mpa.request(), plan.vdd), slot(mpa), slot(mpb), slot(mpc), slot(mpf), dummy(mpf.request(), plan.vdd),
            slot(mua), slot(muc), slot(mka), slot(mkc)]

    unit = plan.unit.request()
    beta = []
    taken = 0
    for index in plan.arrangement():
        if index == 0:
            beta.append(slot(plan.unit))
        else:
            taken += 1
            device = plan.mirrored
            beta.append((f"{device.name}_{taken}", unit, {key: device.nets[key] for key in "DGS"}))
    msp, mc2, mc1, msc = plan.nmos
    nmos = ([dummy(unit, plan.vss)] + beta + [dummy(unit, plan.vss), slot(msp), dummy(msp.request(), plan.vss)]
            + [slot(mc2), slot(mc1), slot(msc), dummy(msc.request(), plan.vss)])
    rows = []
    for row in (pmos, nmos):
        numbered = []
        count = 0
        for label, request, nets in row:
            if label == "DUMMY":
                count += 1
                label = f"DUMMY_{nets['S']}_{count}"
            numbered.append(Slot(label, wrapped[request] if wrapped else request, nets))
        rows.append(numbered)
    return rows


def _resistor_parts(plan, wrapped):
    """(request or device, top net, bottom net, name) of every upright part, a dummy at each end."""
    parts = []
    start_top = False
    previous = None
    for resistor in plan.resistors:
        # a resistor that continues the one before enters where that one left
        if previous is None or previous.minus != resistor.plus:
            start_top = False
        sides = arrays.chain_nets(resistor.plus, resistor.minus, resistor.parts, start_top)
        for index, (top, bottom) in enumerate(sides):
            request = resistor.part
            parts.append((wrapped[request] if wrapped else request, top, bottom, f"{resistor.device.name}_{index + 1}"))
        start_top = sides[-1][0] == resistor.minus
        previous = resistor
    first, last = plan.resistors[0].part, plan.resistors[-1].part
    ends = [(wrapped[r] if wrapped else r, plan.vss, plan.vss, f"DUMMY_R{k}") for k, r in ((1, first), (2, last))]
    return [ends[0]] + parts + [ends[1]]


def circuit(name, plan):
    netlist = Circuit(name, list(plan.ports))
    plan.rows().add_devices(netlist, plan.vdd)
    for row, bulk in zip(_slots(plan, None), (plan.vdd, plan.vss)):
        for slot in row:
            r = slot.device
            netlist.add(slot.name, r.kind, r.w, r.l, r.nf, d=slot.nets["D"], g=slot.nets["G"], s=slot.nets["S"], b=bulk)
    for device in plan.chain:
        nets = device.nets
        netlist.add(device.name, device.kind, device.w, device.l, device.ng, d=nets["D"], g=nets["G"], s=nets["S"],
                    b=plan.vdd)
    for request, top, bottom, label in _resistor_parts(plan, None):
        netlist.add(label, "rppd", request.w, request.l, plus=top, minus=bottom, bulk=plan.vss)
    netlist.add(plan.cap.name, "cap_cmim", plan.cap.w, plan.cap.l, plus=plan.cap.nets["PLUS"], minus=plan.cap.nets["MINUS"])
    return netlist


def _corner_tap(cell, outer, x_trunk):
    """Metal3 from the lower right corner of a ring to a trunk; returns the height."""
    middle = guard.RING_WIDTH // 2
    x, y = outer.right - middle, outer.bottom + middle
    route.stack(cell, x, y, tech.METAL1, tech.METAL3)
    route.wire(cell, tech.METAL3, (x, y), (x_trunk, y), channel.TRACK)
    route.via(cell, tech.VIA3, x_trunk, y)
    return y


def draw(layout, name, plan, devices):
    cell = layout.create_cell(name)
    nets = plan.nets
    mirror_units = set(plan.rows().requests())
    wrapped = {request: make(layout, request, devices, f"{name}_{index}")
               for index, request in enumerate(plan.requests()) if request not in mirror_units}

    # copy mirror at the origin in its own n-well ring
    rows = plan.rows()
    halves = rows.draw(layout, cell, f"{name}_mirror", devices)
    mirror_ring = guard.ring(cell, cell.bbox(), "ntap", plan.vdd, pin=False)
    mirror_outer = mirror_ring.box()
    for half in halves:
        rows.tie(half, mirror_outer)
    inner_left = mirror_outer.left + guard.RING_WIDTH + RING_GAP

    # chain and resistors at the left, the rows right of them
    pmos_slots, nmos_slots = _slots(plan, wrapped)
    chain_device = wrapped[plan.chain[0].request()]
    columns = -(-len(plan.chain) // CHAIN_ROWS)
    columns += columns % 2
    chain_rows = -(-len(plan.chain) // columns)
    stack = channel.Stack(chain_device, columns, chain_rows, inner_left, 0)
    pmos_left = inner_left + stack.width + SIDE_GAP
    parts = _resistor_parts(plan, wrapped)
    resistor_left = inner_left + parts[0][0].body.width() // 2
    resistor_right = resistor_left + (len(parts) - 1) * arrays.FOLD_PITCH + parts[-1][0].body.width() // 2
    nmos_left = resistor_right + SIDE_GAP

    # the capacitor over the right end of the mirror
    capacitor = wrapped[plan.cap.request()]
    cap_x = tech.snap(mirror_outer.right - guard.RING_WIDTH - capacitor.body.width() // 2 - RING_GAP)
    cap_placed = place(cell, capacitor, db.Trans(cap_x - capacitor.activ.center().x, -capacitor.activ.center().y), plan.cap.name)
    plate, bottom_plate = cap_placed.box("PLUS"), cap_placed.box("MINUS")

    # Metal4 trunks over the rows, right to left from just short of the capacitor's bottom plate; only PR and VDD
    # run up into the mirror, where no other Metal4 lies this far in from its ends
    # RS stays in the channel under the nmos row and the resistors, so it needs no trunk
    trunk_nets = [plan.vdd, nets["PR"], plan.vss, nets["PA"], nets["NA"], nets["CP"], nets["CB"], nets["CA"],
                  nets["SU"], nets["SB"]]
    trunk_x = {net: tech.snap(bottom_plate.left - TRUNK_CLEARANCE - index * channel.TRACK_PITCH)
               for index, net in enumerate(trunk_nets)}
    taps = {net: [] for net in trunk_nets}

    # the mirror's gate line reaches PR through one Via3, on the PR trunk
    pr = nets["PR"]
    gate = halves[0].tracks["G", pr]
    gate_y = gate.center().y
    if not gate.left < trunk_x[pr] - route.VIA_PAD // 2 < trunk_x[pr] + route.VIA_PAD // 2 < gate.right:
        raise BiasError("the PR trunk does not cross the mirror's gate track")
    route.via(cell, tech.VIA3, trunk_x[pr], gate_y)
    taps[pr].append(gate_y)
    taps[plan.vdd].append(_corner_tap(cell, mirror_outer, trunk_x[plan.vdd]))

    # where the pmos row and its tracks go, beside the chain
    pmos_top = mirror_outer.bottom - RING_ABUT - guard.RING_WIDTH - RING_GAP
    pmos_down = channel.down_nets(pmos_slots)
    ties = {plan.vdd, plan.vss}
    reach = dict(trunk_x)
    trial = channel.place_row(None, pmos_slots, pmos_left, 0)
    pins = [pin for placed, slot in trial if not slot.dummy for pin in channel.mos_pins(placed, slot, pmos_down)
            if pin.net not in ties]
    up = channel.Channel([pin for pin in pins if pin.up], True, reach)
    down = channel.Channel([pin for pin in pins if not pin.up], False, reach)
    above, below = channel.row_extent(pmos_slots)
    row_y = pmos_top - up.depth - above
    lowest = row_y - below - down.depth

    # start-up chain under its links; SB shares the level of the links below, since it leaves from the last
    # column, right of every link there; SU and the gate bar below it, all a level under the pmos row's tracks
    link_up = pmos_top - channel.TRACK // 2
    chain_top = link_up - channel.CLEARANCE
    stack.bottom = chain_top - stack.height
    link_down = min(stack.bottom - channel.CLEARANCE, lowest + channel.TRACK // 2 - channel.TRACK_PITCH)
    link_down = -tech.snap(-link_down)
    sb_y = link_down
    su_y, bar_y = (link_down - step * channel.TRACK_PITCH for step in (1, 2))
    chain, bar = stack.draw(cell, len(plan.chain), f"{plan.chain[0].name}_", link_up, link_down, bar_y)
    first, last = chain[0], chain[-1]
    su_x = tech.snap(first.device.strips[1].transformed(first.trans).center().x)
    route.drop(cell, su_x, tech.snap(first.box("S").center().y), su_y, channel.TRACK, from_metal1=True)
    sb_x = tech.snap(last.device.strips[0].transformed(last.trans).center().x)
    route.drop(cell, sb_x, tech.snap(last.box("D").center().y), sb_y, channel.TRACK)
    bar_x = tech.snap(bar.right - route.VIA_PAD // 2)
    route.stack(cell, bar_x, bar_y, tech.METAL1, tech.METAL3)
    for net, x, y in ((nets["SU"], su_x, su_y), (nets["SB"], sb_x, sb_y), (plan.vss, bar_x, bar_y)):
        route.wire(cell, tech.METAL3, (x, y), (trunk_x[net], y), channel.TRACK)
        route.via(cell, tech.VIA3, trunk_x[net], y)
        taps[net].append(y)

    # pmos row
    placed_p = channel.place_row(cell, pmos_slots, pmos_left, row_y)
    pins = [pin for placed, slot in placed_p if not slot.dummy for pin in channel.mos_pins(placed, slot, pmos_down)]
    up = channel.Channel([pin for pin in pins if pin.up and pin.net not in ties], True, reach)
    down = channel.Channel([pin for pin in pins if not pin.up and pin.net not in ties], False, reach)
    for net, y in up.draw(cell, row_y + above).items():
        taps[net].append(y)
    for net, y in down.draw(cell, row_y - below).items():
        taps[net].append(y)

    # one n-well ring round the chain and the row, the row's sources tied to its lower side
    band = db.Box(inner_left, bar_y - channel.TRACK, inner_left + 1, pmos_top)
    for placed, _ in placed_p:
        band += placed.body
    band += bar
    for each in chain:
        band += each.body
    pmos_ring = guard.ring(cell, band, "ntap", plan.vdd, gap=RING_GAP, pin=False)
    pmos_outer = pmos_ring.box()
    for placed, slot in placed_p:
        if slot.dummy:
            channel.short_dummy(cell, placed)
        if slot.nets["S"] == plan.vdd:
            channel.tie_down(cell, placed.box("S"), pmos_outer.bottom + guard.RING_WIDTH // 2)
    taps[plan.vdd].append(_corner_tap(cell, pmos_outer, trunk_x[plan.vdd]))

    # resistors beside the nmos row
    nmos_top = pmos_outer.bottom - guard.well_margin() - BAND_GAP
    tallest = max(device.body.height() for device, _, _, _ in parts)
    middle = nmos_top - tallest // 2
    placed_r = arrays.draw_upright(cell, parts, resistor_left, middle)
    ends = []
    vss_ends = []
    for index, (each, (_, top, bottom, _)) in enumerate(zip(placed_r, parts)):
        for terminal, net in (("PLUS", top), ("MINUS", bottom)):
            joined = any(0 <= other < len(parts) and parts[other][1 if terminal == "PLUS" else 2] == net
                         for other in (index - 1, index + 1))
            if net == plan.vss:
                vss_ends.append(each.box(terminal))
            elif not joined:
                pad = each.box(terminal)
                ends.append(Pin(net, tech.snap(pad.center().x), tech.snap(pad.center().y), False))
    if any(pin.y > middle for pin in ends):
        raise BiasError("a resistor end other than the rail lies at the top of its part, where the layout has no track")
    # a rail end at the top is strapped down the part's own length to the ring, so only a dummy may have one
    if any(top == plan.vss and bottom != plan.vss for _, top, bottom, _ in parts):
        raise BiasError("a resistor part has the rail at its top only, where the layout has no tap")

    nmos_down = channel.down_nets(nmos_slots)
    above, below = channel.row_extent(nmos_slots)
    trial = channel.place_row(None, nmos_slots, nmos_left, 0, NMOS_GAP)
    pins = [pin for placed, slot in trial if not slot.dummy for pin in channel.mos_pins(placed, slot, nmos_down)
            if pin.net not in ties]
    up = channel.Channel([pin for pin in pins if pin.up], True, reach)
    row_y = nmos_top - up.depth - above
    placed_n = channel.place_row(cell, nmos_slots, nmos_left, row_y, NMOS_GAP)
    pins = [pin for placed, slot in placed_n if not slot.dummy for pin in channel.mos_pins(placed, slot, nmos_down)]
    up = channel.Channel([pin for pin in pins if pin.up and pin.net not in ties], True, reach)
    for net, y in up.draw(cell, row_y + above).items():
        taps[net].append(y)

    # the row's sources and the resistors' ends share one channel under the row, over the resistors' lower half
    down = channel.Channel([pin for pin in pins if not pin.up and pin.net not in ties] + ends, False, reach)
    for net, y in down.draw(cell, row_y - below).items():
        taps[net].append(y)
    for placed, slot in placed_n:
        if slot.dummy:
            channel.short_dummy(cell, placed)

    # the capacitor's plates to the PR and VDD trunks on their left
    strap_y = tech.snap(plate.top - PLATE_STRAP // 2)
    route.box(cell, tech.TOPMETAL1, trunk_x[pr] - PLATE_STRAP // 2, strap_y - PLATE_STRAP // 2, plate.left + PLATE_STRAP,
              strap_y + PLATE_STRAP // 2)
    route.tower(cell, trunk_x[pr], strap_y, tech.METAL4, tech.TOPMETAL1)
    taps[pr].append(strap_y)
    vdd_y = tech.snap(bottom_plate.bottom + route.VIA_PAD)
    route.box(cell, tech.METAL5, trunk_x[plan.vdd] - route.VIA_PAD // 2, vdd_y - route.VIA_PAD // 2,
              bottom_plate.left + route.VIA_PAD, vdd_y + route.VIA_PAD // 2)
    route.tower(cell, trunk_x[plan.vdd], vdd_y, tech.METAL4, tech.METAL5)
    taps[plan.vdd].append(vdd_y)

    # the substrate ring round everything
    everything = db.Box()
    for layer in (tech.ACTIV, tech.GATPOLY, tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5,
                  tech.TOPMETAL1):
        everything += cell.bbox_per_layer(layout.layer(*layer))
    for outer in (mirror_outer, pmos_outer):
        everything += outer.enlarged(guard.well_margin(), guard.well_margin())
    ptap = guard.ring(cell, everything, "ptap", plan.vss, gap=max(RING_GAP, tech.rule("NW.f1")), pin=False)
    ptap_outer = ptap.box()
    floor = ptap_outer.bottom + guard.RING_WIDTH // 2
    route.stack(cell, trunk_x[plan.vss], floor, tech.METAL1, tech.METAL4)
    taps[plan.vss].append(floor)
    for placed, slot in placed_n:
        if slot.nets["S"] == plan.vss:
            channel.tie_down(cell, placed.box("S"), floor)
    for pad in vss_ends:
        channel.tie_down(cell, pad, floor)
    guard.thick_oxide(cell, ptap_outer)
    channel.trunks(cell, {net: heights for net, heights in taps.items()}, trunk_x)

    # pins
    upper = halves[0]
    route.label(cell, tech.METAL1, guard.side(mirror_outer, "top"), plan.vdd)
    route.label(cell, tech.METAL1, guard.side(ptap_outer, "bottom"), plan.vss)
    for device in plan.mirror_outputs:
        net = device.nets["D"]
        route.label(cell, tech.METAL3, upper.tracks["D", net], net)
    return cell, [mirror_ring, pmos_ring, ptap]


def cells(out):
    return {"bias": schematic.SchematicCell(out / "netlist" / "bias.spice", read_plan, draw, circuit)}
