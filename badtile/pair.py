"""Matched nmos pair: two branches in one common-centroid row (A B B A) with dummies."""

from dataclasses import dataclass

from badtile.magic import Request
from badtile.mirror import Branch, MatchedRow, draw_row
from badtile.netlist import Circuit

PORTS = ["INP", "INN", "DP", "DN", "S", "VSS"]


@dataclass(frozen=True)
class Pair:
    unit: Request
    count: int = 2

    @property
    def row(self):
        return MatchedRow(
            (Branch("DP", "INP", self.count, self.unit), Branch("DN", "INN", self.count, self.unit)), "S", "VSS"
        )

    def requests(self):
        return [self.unit]

    def circuit(self, name):
        circuit = Circuit(name, list(PORTS))
        self.row.add_devices(circuit, "VSS")
        return circuit

    def draw(self, layout, name, devices):
        return draw_row(layout, name, self.row, devices, PORTS)


def pair(w, l, nf=1, count=2):
    """nmos pair, each side `count` devices of (w, l, nf)."""
    return Pair(Request("sg13_hv_nmos", w, l, nf), count)
