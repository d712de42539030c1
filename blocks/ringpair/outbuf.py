from dataclasses import dataclass

from badtile import guard, route, schematic, starved, tech
from badtile.device import make, place_at
from badtile.netlist import Circuit

# between columns: the jog from each starving drain to its inverter source, or the middle net's column
COLUMN_GAP = 2000
ROW_GAP = 3200
RING_GAP = 1000
WIRE = 300
ROLES = ("MPS", "MP", "MN", "MNS", "MPO", "MNO")


class OutbufError(schematic.SchematicError):
    pass


def _take(devices, what, match, path):
    return schematic.take(devices, what, match, path, OutbufError)


def _rail(devices, kind, path):
    return schematic.rail(devices, kind, path, OutbufError)


@dataclass(frozen=True)
class Plan:
    ports: list
    devices: dict
    vdd: str
    vss: str
    input: str
    output: str
    middle: str
    bias_p: str
    bias_n: str

    @property
    def first(self):
        """The starved first inverter, in the stage's roles."""
        return starved.StageSizes(*(self.devices[role].request() for role in ("MPS", "MP", "MN", "MNS")))

    @property
    def last(self):
        return {role: self.devices[role].request() for role in ("MPO", "MNO")}

    def requests(self):
        return list(dict.fromkeys(self.first.requests() + list(self.last.values())))


def read_plan(path, name="outbuf"):
    """Every device of the buffer by its role, found from its connections."""
    top = schematic.read(path).cell(name)
    if top.children:
        raise OutbufError(f"{path}: {top.name} holds instances ({', '.join(c.name for c in top.children)}); "
                          "the layout draws devices only")
    remaining = list(top.devices)
    strange = [device.name for device in remaining if device.kind not in ("sg13_hv_nmos", "sg13_hv_pmos")]
    if strange:
        raise OutbufError(f"{path}: the layout has no place for {', '.join(strange)}")
    vdd = _rail(remaining, "sg13_hv_pmos", path)
    vss = _rail(remaining, "sg13_hv_nmos", path)

    def mos(kind, **nets):
        return lambda device: device.kind == kind and all(device.nets[key] == net for key, net in nets.items())

    # the last inverter runs from the rails; the first hangs from its starving devices
    last_p = _take(remaining, f"the pmos from {vdd} to a drain shared with an nmos on {vss}", lambda d: d.kind == "sg13_hv_pmos"
                  and d.nets["S"] == vdd and any(o.kind == "sg13_hv_nmos" and o.nets["S"] == vss
                                                 and o.nets["D"] == d.nets["D"] and o.nets["G"] == d.nets["G"]
                                                 for o in remaining), path)
    output, middle = last_p.nets["D"], last_p.nets["G"]
    last_n = _take(remaining, f"the nmos from {output} to {vss}", mos("sg13_hv_nmos", D=output, G=middle, S=vss), path)
    first_p = _take(remaining, f"the pmos that drives {middle}", mos("sg13_hv_pmos", D=middle), path)
    source_p, input = first_p.nets["S"], first_p.nets["G"]
    first_n = _take(remaining, f"the nmos that drives {middle} from {input}", mos("sg13_hv_nmos", D=middle, G=input), path)
    starve_p = _take(remaining, f"the pmos from {vdd} to {source_p}", mos("sg13_hv_pmos", D=source_p, S=vdd), path)
    starve_n = _take(remaining, f"the nmos from {first_n.nets['S']} to {vss}",
                    mos("sg13_hv_nmos", D=first_n.nets["S"], S=vss), path)
    if remaining:
        raise OutbufError(f"{path}: the layout has no place for {', '.join(d.name for d in remaining)}")

    bias_p, bias_n = starve_p.nets["G"], starve_n.nets["G"]
    pinned = [vdd, vss, input, bias_p, bias_n, output]
    if len(set(pinned)) != len(pinned):
        raise OutbufError(f"{path}: rails, input, bias lines and output must be six nets, the schematic has {pinned}")
    if sorted(top.ports) != sorted(pinned):
        raise OutbufError(f"{path}: the layout pins {' '.join(pinned)}; {top.name} has ports {' '.join(top.ports)}")
    found = dict(zip(ROLES, (starve_p, first_p, first_n, starve_n, last_p, last_n)))
    plan = Plan(top.ports, found, vdd, vss, input, output, middle, bias_p, bias_n)
    try:
        plan.requests()
    except ValueError as error:
        raise OutbufError(f"{path}: {error}") from None
    return plan


def circuit(name, plan):
    netlist = Circuit(name, list(plan.ports))
    for role in ROLES:
        device = plan.devices[role]
        nets = {terminal.lower(): net for terminal, net in device.nets.items()}
        netlist.add(device.name, device.kind, device.w, device.l, device.ng, **nets)
    return netlist


def _place(cell, wrapped):
    """Three columns, starving devices, first inverter and last inverter, with the pmos row mirrored above."""
    columns = (("MPS", "MNS"), ("MP", "MN"), ("MPO", "MNO"))
    widths = [max(wrapped[role].body.width() for role in column) for column in columns]
    lefts = [0]
    for width in widths[:-1]:
        lefts.append(lefts[-1] + width + COLUMN_GAP)
    placed = {}
    for (pmos, nmos), left, width in zip(columns, lefts, widths):
        x = left + tech.snap((width - wrapped[nmos].body.width()) // 2)
        placed[nmos] = place_at(cell, wrapped[nmos], x, 0, nmos)
    nmos_top = max(placed[nmos].body.top for _, nmos in columns)
    for (pmos, _), left, width in zip(columns, lefts, widths):
        x = left + tech.snap((width - wrapped[pmos].body.width()) // 2)
        placed[pmos] = place_at(cell, wrapped[pmos], x, nmos_top + ROW_GAP, pmos, mirror=True)
    gaps = [left - COLUMN_GAP // 2 for left in lefts[1:]]
    return placed, gaps


def _gate_via(cell, placed, x):
    """A Via1 on the gate at x, out on a Metal1 stub where the drain strap of a narrow device would crowd its pad."""
    gate, drain = placed.box("G"), placed.box("D")
    y = tech.snap(gate.center().y)
    clear = tech.rule("Mn.b") + route.VIA_PAD // 2
    if gate.center().y > drain.center().y:
        y = max(y, tech.snap(drain.top + clear, 2 * tech.GRID))
    else:
        y = min(y, tech.snap(drain.bottom - clear, 2 * tech.GRID))
    route.wire(cell, tech.METAL1, (x, tech.snap(gate.center().y)), (x, y), WIRE)
    route.via(cell, tech.VIA1, x, y)
    return y


def _inverter(cell, pmos, nmos):
    """Both gates on one Metal2 column, both drains on another to their right; returns the two columns."""
    upper, lower = pmos.box("G"), nmos.box("G")
    in_x = tech.snap((max(upper.left, lower.left) + min(upper.right, lower.right)) // 2)
    top, bottom = _gate_via(cell, pmos, in_x), _gate_via(cell, nmos, in_x)
    wires = {"IN": route.wire(cell, tech.METAL2, (in_x, top), (in_x, bottom), WIRE)}
    out_x = tech.snap(max(pmos.box("D").right, nmos.box("D").right) + starved.OUT_GAP)
    ends = []
    for drain in (pmos.box("D"), nmos.box("D")):
        y = tech.snap(drain.center().y)
        route.wire(cell, tech.METAL2, (drain.right, y), (out_x, y), WIRE)
        ends.append(y)
    wires["OUT"] = route.wire(cell, tech.METAL2, (out_x, ends[0]), (out_x, ends[1]), WIRE)
    return wires


def _starve(cell, starving, inverter, gap_x):
    """The starving device's drain to the inverter's source through the column gap, on Metal2."""
    drain, source = starving.box("D"), inverter.box("S")
    drain_y, source_y = tech.snap(drain.center().y), tech.snap(source.center().y)
    via_x = tech.snap(source.left + route.VIA_PAD // 2)
    route.wire(cell, tech.METAL2, (drain.right, drain_y), (gap_x, drain_y), WIRE)
    route.wire(cell, tech.METAL2, (gap_x, drain_y), (gap_x, source_y), WIRE)
    route.wire(cell, tech.METAL2, (gap_x, source_y), (via_x, source_y), WIRE)
    route.via(cell, tech.VIA1, via_x, source_y)


def draw(layout, name, plan, devices):
    cell = layout.create_cell(name)
    requests = dict(zip(("MPS", "MP", "MN", "MNS"), plan.first.requests()))
    requests.update(plan.last)
    wrapped = {role: make(layout, request, devices, f"{name}_{plan.devices[role].name.lower()}")
               for role, request in requests.items()}
    placed, gaps = _place(cell, wrapped)

    # first inverter with its starving devices, then its output across to the last inverter's gates
    gap_x = tech.snap(gaps[0])
    for starving, inverter in (("MPS", "MP"), ("MNS", "MN")):
        _starve(cell, placed[starving], placed[inverter], gap_x)
    first = _inverter(cell, placed["MP"], placed["MN"])
    last = _inverter(cell, placed["MPO"], placed["MNO"])
    middle_y = tech.snap((max(placed[role].body.top for role in ("MNS", "MN", "MNO"))
                          + min(placed[role].body.bottom for role in ("MPS", "MP", "MPO"))) // 2)
    route.wire(cell, tech.METAL2, (first["OUT"].center().x, middle_y), (last["IN"].center().x, middle_y), WIRE)

    # wells and rings
    pmos_box = placed["MPS"].body + placed["MP"].body + placed["MPO"].body
    ntap = guard.ring(cell, pmos_box, "ntap", plan.vdd, gap=RING_GAP, pin=False)
    ntap_outer = ntap.box()
    well = guard.well_margin()
    everything = pmos_box + ntap_outer.enlarged(well, well)
    for role in ("MNS", "MN", "MNO"):
        everything += placed[role].body
    for wire in (first["OUT"], last["IN"], last["OUT"]):
        everything += wire
    ptap = guard.ring(cell, everything, "ptap", plan.vss, gap=RING_GAP, pin=False)
    ptap_outer = ptap.box()
    guard.strip(cell, ptap_outer, ntap_outer.bottom - well - tech.rule("NW.f1"))
    guard.thick_oxide(cell, ptap_outer)

    # rails
    for role in ("MPS", "MPO"):
        guard.tie(cell, placed[role].box("S"), ntap_outer, "top")
    for role in ("MNS", "MNO"):
        guard.tie(cell, placed[role].box("S"), ptap_outer, "bottom")

    pins = {
        plan.vdd: (tech.METAL1, guard.side(ntap_outer, "top")),
        plan.vss: (tech.METAL1, guard.side(ptap_outer, "bottom")),
        plan.input: (tech.METAL2, first["IN"]),
        plan.output: (tech.METAL2, last["OUT"]),
        plan.bias_p: (tech.METAL1, placed["MPS"].box("G")),
        plan.bias_n: (tech.METAL1, placed["MNS"].box("G")),
    }
    for port in plan.ports:
        route.label(cell, *pins[port], port)
    return cell, [ntap, ptap]


def cells(out):
    return {"outbuf": schematic.SchematicCell(out / "netlist" / "outbuf.spice", read_plan, draw, circuit)}
