"""Test cells of the device wrapper, the guard rings and the router, each inside its own ring."""

from dataclasses import dataclass

from badtile import guard, route, tech
from badtile.device import make, place_at
from badtile.magic import Request
from badtile.netlist import Circuit

DEVICE_GAP = 1500
WIRE = 300


def _tap_for(request):
    return ("ntap", "VDD") if request.kind.endswith("pmos") else ("ptap", "VSS")


@dataclass(frozen=True)
class DeviceCell:
    """One wrapped device with its four terminals as pins, its bulk on a tap ring."""

    request: Request

    def requests(self):
        return [self.request]

    def circuit(self, name):
        circuit = Circuit(name, ["D", "G", "S", "B"])
        circuit.add("M1", self.request.kind, self.request.w, self.request.l, self.request.nf, d="D", g="G", s="S", b="B")
        return circuit

    def draw(self, layout, name, devices):
        cell = layout.create_cell(name)
        device = place_at(cell, make(layout, self.request, devices, f"{name}_device"), 0, 0, "M1")
        kind, _ = _tap_for(self.request)
        frame = guard.ring(cell, device.body, kind, "B")
        guard.thick_oxide(cell, frame.box())
        for terminal in ("D", "G", "S"):
            route.label(cell, *device.terminal(terminal), terminal)
        return cell, [frame]


@dataclass(frozen=True)
class RingCell:
    """Devices in parallel in a row, sources tied to a ring of the given width that is the rail pin."""

    request: Request
    count: int
    width: int

    def requests(self):
        return [self.request]

    def circuit(self, name):
        _, rail = _tap_for(self.request)
        circuit = Circuit(name, ["D", "G", rail])
        for index in range(self.count):
            r = self.request
            circuit.add(f"M{index + 1}", r.kind, r.w, r.l, r.nf, d="D", g="G", s=rail, b=rail)
        return circuit

    def draw(self, layout, name, devices):
        cell = layout.create_cell(name)
        device = make(layout, self.request, devices, f"{name}_device")
        pitch = device.body.width() + DEVICE_GAP
        placed = [place_at(cell, device, index * pitch, 0, f"M{index + 1}") for index in range(self.count)]

        # gates on Metal1 and drains on Metal2 run straight across the row
        first, last = placed[0], placed[-1]
        gate = route.box(cell, tech.METAL1, first.box("G").left, first.box("G").bottom, last.box("G").right, first.box("G").top)
        drain = route.box(cell, tech.METAL2, first.box("D").left, first.box("D").bottom, last.box("D").right, first.box("D").top)

        kind, rail = _tap_for(self.request)
        body = first.body + last.body
        frame = guard.ring(cell, body, kind, rail, width=self.width)
        for each in placed:
            guard.tie(cell, each.box("S"), frame.box(), width=self.width)
        guard.thick_oxide(cell, frame.box())
        route.label(cell, tech.METAL1, gate, "G")
        route.label(cell, tech.METAL2, drain, "D")
        return cell, [frame]


@dataclass(frozen=True)
class RouteCell:
    """Drain of one nmos to the gate of another, `length` apart, up through a via stack to `metal` and down."""

    request: Request
    metal: int
    length: int

    def requests(self):
        return [self.request]

    def circuit(self, name):
        r = self.request
        circuit = Circuit(name, ["IN", "OUT", "VSS"])
        circuit.add("MA", r.kind, r.w, r.l, r.nf, d="X", g="IN", s="VSS", b="VSS")
        circuit.add("MB", r.kind, r.w, r.l, r.nf, d="OUT", g="X", s="VSS", b="VSS")
        return circuit

    def draw(self, layout, name, devices):
        if self.metal not in (2, 3, 4):
            raise ValueError(f"{name}: the router test goes up to Metal2, Metal3 or Metal4, not Metal{self.metal}")
        cell = layout.create_cell(name)
        device = make(layout, self.request, devices, f"{name}_device")
        body = device.body
        first = place_at(cell, device, 0, 0, "MA")
        second = place_at(cell, device, body.width() + self.length, 0, "MB")

        top = tech.METALS[self.metal - 1]
        drain, gate = first.box("D"), second.box("G")
        start_x = tech.snap(first.body.right + 600)
        end_x = tech.snap(second.body.left - 600)
        y = drain.center().y
        route.wire(cell, tech.METAL2, (drain.right, y), (start_x, y), WIRE)
        if top != tech.METAL2:
            route.stack(cell, start_x, y, tech.METAL2, top)
        route.wire(cell, top, (start_x, y), (end_x, y), WIRE)
        route.stack(cell, end_x, y, tech.METAL1, top)
        route.wire(cell, tech.METAL1, (end_x, y), (end_x, gate.center().y), WIRE)
        route.wire(cell, tech.METAL1, (end_x, gate.center().y), (gate.left, gate.center().y), WIRE)

        frame = guard.ring(cell, first.body + second.body, "ptap", "VSS")
        for each in (first, second):
            guard.tie(cell, each.box("S"), frame.box())
        guard.thick_oxide(cell, frame.box())
        route.label(cell, *first.terminal("G"), "IN")
        route.label(cell, *second.terminal("D"), "OUT")
        return cell, [frame]


@dataclass(frozen=True)
class PassiveCell:
    """One rppd inside a ptap ring (PLUS, MINUS, VSS), or one cap_cmim with its plates as pins (PLUS, MINUS)."""

    request: Request

    def requests(self):
        return [self.request]

    def ports(self):
        return ["PLUS", "MINUS", "VSS"] if self.request.kind == "rppd" else ["PLUS", "MINUS"]

    def circuit(self, name):
        circuit = Circuit(name, self.ports())
        r = self.request
        if r.kind == "rppd":
            circuit.add("R1", r.kind, r.w, r.l, plus="PLUS", minus="MINUS", bulk="VSS")
        else:
            circuit.add("C1", r.kind, r.w, r.l, plus="PLUS", minus="MINUS")
        return circuit

    def draw(self, layout, name, devices):
        cell = layout.create_cell(name)
        device = place_at(cell, make(layout, self.request, devices, f"{name}_device"), 0, 0, "R1")
        for terminal in ("PLUS", "MINUS"):
            route.label(cell, *device.terminal(terminal), terminal)
        if self.request.kind != "rppd":
            return cell, []
        frame = guard.ring(cell, device.body, "ptap", "VSS")
        return cell, [frame]
