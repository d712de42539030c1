"""rppd resistor arrays and cap_cmim capacitor arrays: unit devices with dummies, joined by the router."""

from dataclasses import dataclass

import klayout.db as db

from badtile import guard, route, tech
from badtile.device import make, place_at
from badtile.magic import Request
from badtile.mirror import pattern
from badtile.netlist import Circuit

UNIT_GAP = 1000
STUB = 300
TRACK = 300
TRACK_PITCH = 800
TRACK_CLEARANCE = 800


@dataclass(frozen=True)
class Resistor:
    """`count` unit resistors between `first` and `last`, in series or in parallel."""

    first: str
    last: str
    count: int
    joined: str = "series"

    def __post_init__(self):
        if self.joined not in ("series", "parallel"):
            raise ValueError(f"resistor {self.first}-{self.last}: joined in series or parallel, not {self.joined!r}")
        if self.count < 2 or self.count % 2:
            raise ValueError(f"resistor {self.first}-{self.last}: {self.count} units; interleaving needs an even count")

    def squares(self, unit):
        ratio = unit.l / unit.w
        return ratio * self.count if self.joined == "series" else ratio / self.count


@dataclass(frozen=True)
class ResistorArray:
    """Ratioed resistors of one unit rppd, interleaved in one row with a dummy at each end."""

    unit: Request
    resistors: tuple

    def __post_init__(self):
        if self.unit.kind != "rppd":
            raise ValueError(f"a resistor array is made of rppd, not {self.unit.kind}")

    def requests(self):
        return [self.unit]

    def ports(self):
        return [net for r in self.resistors for net in (r.first, r.last)] + ["VSS"]

    def ratio(self):
        """Nominal ratio of the second resistor to the first."""
        first, second = self.resistors
        return second.squares(self.unit) / first.squares(self.unit)

    def chains(self):
        """Per resistor, the (lower, upper) net of each of its units in row order."""
        nets = []
        for resistor in self.resistors:
            if resistor.joined == "parallel":
                nets.append([(resistor.first, resistor.last)] * resistor.count)
                continue
            inner = [f"{resistor.first}_{i}" for i in range(1, resistor.count)]
            nodes = [resistor.first] + inner + [resistor.last]
            # units alternate their orientation, so each link lies at one end of the row
            nets.append([(nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i]) for i in range(resistor.count)])
        return nets

    def circuit(self, name):
        circuit = Circuit(name, self.ports())
        chains = self.chains()
        taken = [0] * len(self.resistors)
        for number, index in enumerate(pattern(self.counts()), 1):
            lower, upper = chains[index][taken[index]]
            taken[index] += 1
            circuit.add(f"R{number}", "rppd", self.unit.w, self.unit.l, plus=upper, minus=lower, bulk="VSS")
        return circuit

    def counts(self):
        return [r.count for r in self.resistors]

    def draw(self, layout, name, devices):
        cell = layout.create_cell(name)
        unit = make(layout, self.unit, devices, f"{name}_unit")
        positions = pattern(self.counts())
        pitch = unit.body.width() + UNIT_GAP
        placed = [place_at(cell, unit, index * pitch, 0, f"R{index}") for index in range(len(positions) + 2)]
        dummies, units = (placed[0], placed[-1]), placed[1:-1]

        top = max(p.box("PLUS").top for p in placed)
        bottom = min(p.box("MINUS").bottom for p in placed)
        chains = self.chains()
        taken = [0] * len(self.resistors)
        ends = {}
        for unit_placed, index in zip(units, positions):
            lower, upper = chains[index][taken[index]]
            taken[index] += 1
            for terminal, net in (("PLUS", upper), ("MINUS", lower)):
                ends.setdefault((terminal, index, net), []).append(unit_placed.box(terminal))

        # one Metal3 track level for each resistor at each end, reached by a Metal2 stub from every pad;
        # the links of one resistor at one end never overlap, so they share the level
        tracks = {}
        for terminal, direction, edge in (("PLUS", 1, top), ("MINUS", -1, bottom)):
            for (which, level, net), pads in ends.items():
                if which != terminal:
                    continue
                y = edge + direction * (TRACK_CLEARANCE + level * TRACK_PITCH)
                xs = [tech.snap(pad.center().x) for pad in pads]
                for pad, x in zip(pads, xs):
                    route.drop(cell, x, pad.center().y, y, STUB, from_metal1=True)
                tracks[net] = route.wire(cell, tech.METAL3, (min(xs), y), (max(xs), y), TRACK)

        frame = guard.ring(cell, cell.bbox(), "ptap", "VSS")
        for dummy in dummies:
            guard.tie(cell, dummy.box("PLUS"), frame.box(), "top")
            guard.tie(cell, dummy.box("MINUS"), frame.box(), "bottom")
        for net in self.ports()[:-1]:
            route.label(cell, tech.METAL3, tracks[net], net)
        return cell, [frame]


# units 8 um apart, because end dummies any closer coupled more to the outer capacitor's top plates than
# to the inner one's; a channel of 5 um between rows holds one bus
CAP_GAP = 8000
CHANNEL = 5000
TIE_OFFSET = 1000
ROW_EXTENSION = 5000
CONNECTOR = 2000


def clustered(counts):
    """Row of two capacitors with the smaller one in the middle and the larger around it, symmetric."""
    small = min(range(len(counts)), key=lambda i: (counts[i], i))
    large = 1 - small
    left = [large] * (counts[large] // 2) + [small] * (counts[small] // 2)
    return left + left[::-1]


def bus_lengths(xs_by_net):
    """Length of each bus so that every capacitor gets the same bus length per unit, and no bus is shorter
    than the span of its own units."""
    per_unit = max((max(xs) - min(xs)) / len(xs) for xs in xs_by_net)
    # on twice the grid, so that half of each length is on grid too
    return [tech.snap(per_unit * len(xs), 2 * tech.GRID) for xs in xs_by_net]


@dataclass(frozen=True)
class Capacitor:
    """`count` unit caps from `top` (their top plates) to the array's common bottom plate."""

    top: str
    count: int

    def __post_init__(self):
        if self.count < 2 or self.count % 2:
            raise ValueError(f"capacitor {self.top}: {self.count} units; common centroid needs an even count")


@dataclass(frozen=True)
class CapacitorArray:
    """Two ratioed caps in common centroid in a core row, a ring of dummy units around it, one bottom plate."""

    unit: Request
    capacitors: tuple
    common: str = "COM"

    def __post_init__(self):
        if self.unit.kind != "cap_cmim":
            raise ValueError(f"a capacitor array is made of cap_cmim, not {self.unit.kind}")
        if len(self.capacitors) != 2:
            raise ValueError("a capacitor array holds two capacitors, one bus above the core row and one below")

    def requests(self):
        return [self.unit]

    def ports(self):
        return [c.top for c in self.capacitors] + [self.common]

    def counts(self):
        return [c.count for c in self.capacitors]

    def ratio(self):
        first, second = self.capacitors
        return second.count / first.count

    def circuit(self, name):
        circuit = Circuit(name, self.ports())
        for number, index in enumerate(clustered(self.counts()), 1):
            top = self.capacitors[index].top
            circuit.add(f"C{number}", "cap_cmim", self.unit.w, self.unit.l, plus=top, minus=self.common)
        return circuit

    def draw(self, layout, name, devices):
        cell = layout.create_cell(name)
        unit = make(layout, self.unit, devices, f"{name}_unit")
        mim = unit.activ
        plate = unit.body
        positions = clustered(self.counts())
        columns = len(positions) + 2
        pitch_x = plate.width() + CAP_GAP
        pitch_y = mim.height() + CHANNEL

        placed = {}
        for row in range(3):
            for column in range(columns):
                placed[(row, column)] = place_at(cell, unit, column * pitch_x, row * pitch_y, f"C{row}_{column}")
        core = [placed[(1, column)] for column in range(1, columns - 1)]
        dummies = [((row, column), each) for (row, column), each in placed.items() if row != 1 or column in (0, columns - 1)]

        # one bus a capacitor on TopMetal1, above the core row for the first and below for the second;
        # every capacitor gets the same length of bus per unit, so the bus adds to both in the same ratio
        width = tech.rule("TM1.a")
        half = width // 2
        mim_row = core[0].activ
        centre = tech.snap((core[0].activ.center().x + core[-1].activ.center().x) // 2)
        members = [[each for each, which in zip(core, positions) if which == index] for index in range(2)]
        xs_by_net = [[tech.snap(each.activ.center().x) for each in mine] for mine in members]
        lengths = bus_lengths(xs_by_net)
        buses = {}
        for index, (capacitor, y) in enumerate(
            zip(self.capacitors, (mim_row.top + CHANNEL // 2, mim_row.bottom - CHANNEL // 2))
        ):
            for each, x in zip(members[index], xs_by_net[index]):
                top_plate = each.box("PLUS")
                edge = top_plate.top if index == 0 else top_plate.bottom
                route.box(cell, tech.TOPMETAL1, x - half, edge, x - half + width, y)
            reach = lengths[index] // 2
            buses[capacitor.top] = route.box(cell, tech.TOPMETAL1, centre - reach - half, y - half, centre + reach + half, y - half + width)

        # every dummy's top plate goes down to the bottom plate through a TopVia1 outside its MIM
        via = tech.rule("TV1.a")
        for (row, column), each in dummies:
            box_ = each.activ
            x, y = tech.snap(box_.center().x), tech.snap(box_.center().y)
            if row == 0:
                point = (x, box_.bottom - TIE_OFFSET - via // 2)
            elif row == 2:
                point = (x, box_.top + TIE_OFFSET + via // 2)
            elif column == 0:
                point = (box_.left - TIE_OFFSET - via // 2, y)
            else:
                point = (box_.right + TIE_OFFSET + via // 2, y)
            _tie_plate(cell, each.box("PLUS"), point, width, via)

        # bottom plates joined along each row, and the rows joined by two connectors well beyond the ends of
        # the buses, so that no Metal5 lies under a bus and each bus sees the same plates along its length
        plates = db.Region()
        first, last = placed[(1, 0)].box("MINUS"), placed[(1, columns - 1)].box("MINUS")
        left, right = first.left - ROW_EXTENSION, last.right + ROW_EXTENSION
        for row in range(3):
            strip = db.Box()
            for column in range(columns):
                strip += placed[(row, column)].box("MINUS")
            plates.insert(db.Box(left, strip.bottom, right, strip.top))
        bottom, top = placed[(0, 0)].box("MINUS").bottom, placed[(2, 0)].box("MINUS").top
        connectors = [db.Box(left, bottom, left + CONNECTOR, top), db.Box(right - CONNECTOR, bottom, right, top)]
        for connector in connectors:
            plates.insert(connector)
        for shape in cell.shapes(layout.layer(*tech.TOPVIA1)).each():
            cut = shape.box
            plates.insert(cut.enlarged(tech.rule("TV1.c"), tech.rule("TV1.c")) + _nearest_plate(cut, placed.values()))
        plates.merge()
        cell.shapes(layout.layer(*tech.METAL5)).insert(plates)
        sheet = connectors[0]

        for capacitor in self.capacitors:
            route.label(cell, tech.TOPMETAL1, buses[capacitor.top], capacitor.top)
        route.label(cell, tech.METAL5, sheet, self.common)
        return cell, []


def _nearest_plate(cut, placed):
    """The bottom plate of the unit whose MIM lies nearest a tie cut."""
    return min((each.box("MINUS") for each in placed), key=lambda b: b.center().sq_distance(cut.center()))


def _tie_plate(cell, top_plate, point, width, via):
    """TopMetal1 from a top plate out to a TopVia1 at `point` on the bottom plate."""
    x, y = point
    half = width // 2
    cut = db.Box(x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via)
    route.rect(cell, tech.TOPVIA1, cut)
    enclosure = tech.rule("TV1.d")
    pad = cut.enlarged(enclosure, enclosure)
    if top_plate.left <= x <= top_plate.right:
        lead = db.Box(x - half, min(y, top_plate.center().y), x - half + width, max(y, top_plate.center().y))
    else:
        lead = db.Box(min(x, top_plate.center().x), y - half, max(x, top_plate.center().x), y - half + width)
    route.rect(cell, tech.TOPMETAL1, lead + pad)
