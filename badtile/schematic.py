"""Cell netlists written by xschem, read through KLayout's SPICE reader."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from badtile.magic import Request
from badtile.netlist import TERMINALS

# m and b are read only at their neutral values, because the layout draws neither a multiplier nor a bend
PARAMETERS = {
    "sg13_hv_nmos": {"W", "L", "NG", "M"},
    "sg13_hv_pmos": {"W", "L", "NG", "M"},
    "rppd": {"W", "L", "M", "B"},
    "cap_cmim": {"W", "L", "M"},
}
NEUTRAL = {"M": 1, "B": 0}


class SchematicError(ValueError):
    pass



def take(devices, what, match, path, error=SchematicError):
    """Remove and return the one device of `devices` that `match` picks; `what` names its role in the message."""
    found = [device for device in devices if match(device)]
    if len(found) != 1:
        named = ", ".join(device.name for device in found) or "none"
        raise error(f"{path}: the layout draws one device as {what}; the schematic has {named}")
    devices.remove(found[0])
    return found[0]


def rail(devices, kind, path, error=SchematicError):
    """The one body net of every device of `kind`."""
    bulks = {device.nets["B"] for device in devices if device.kind == kind}
    if len(bulks) != 1:
        raise error(f"{path}: every {kind} body must be on one net, the schematic gives {sorted(bulks) or 'none'}")
    return bulks.pop()


def series(devices, start, end, path, error=SchematicError):
    """Remove the rppd devices from net `start` to net `end` and return them in series order, each with the net it
    leads to."""
    found, net = [], start
    while net != end:
        step = [d for d in devices if d.kind == "rppd" and net in (d.nets["PLUS"], d.nets["MINUS"])]
        if len(step) != 1:
            raise error(f"{path}: the layout draws one rppd chain from {start} to {end}; at {net} it finds "
                        f"{', '.join(d.name for d in step) or 'none'}")
        device = step[0]
        devices.remove(device)
        net = device.nets["MINUS"] if device.nets["PLUS"] == net else device.nets["PLUS"]
        found.append((device, net))
    return found

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    nets: dict

    def request(self):
        try:
            return Request(self.kind, self.w, self.l, self.ng)
        except ValueError as error:
            raise SchematicError(f"{self.name}: {error}") from None


@dataclass(frozen=True)
class Child:
    name: str
    cell_name: str
    nets: dict


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    children: list = field(default_factory=list)


class Netlist:
    def __init__(self, path, cells):
        self.path = path
        self.cells = cells

    def cell(self, name):
        try:
            return self.cells[name.upper()]
        except KeyError:
            known = ", ".join(self.cells) or "none"
            raise SchematicError(f"{self.path}: no cell {name.upper()} (cells: {known})") from None

    def flatten(self, name):
        return self._flatten(self.cell(name), "", {})

    def _flatten(self, cell, prefix, outer):
        def net(inner):
            return outer.get(inner, prefix + inner)

        devices = [
            Device(prefix + device.name, device.kind, device.w, device.l, device.ng,
                   {terminal: net(inner) for terminal, inner in device.nets.items()})
            for device in cell.devices
        ]
        for child in cell.children:
            nets = {port: net(outer_net) for port, outer_net in child.nets.items()}
            devices += self._flatten(self.cells[child.cell_name], f"{prefix}{child.name}.", nets)
        return devices


def _number(value, what):
    if isinstance(value, str) or value is None:
        raise ValueError(f"{what}={value} is not a number")
    return float(value)


class _Delegate(db.NetlistSpiceReaderDelegate):
    def __init__(self):
        super().__init__()
        self.devices = {}

    def wants_subcircuit(self, name):
        return name.lower() in TERMINALS

    def element(self, circuit, element, name, model, value, nets, params):
        try:
            self.devices.setdefault(circuit.name, []).append(self._device(element, name, model, nets, dict(params)))
        except ValueError as error:
            # error() raises, and KLayout adds the file and line
            self.error(f"{circuit.name}.{name}: {error}")
        return True

    def _device(self, element, name, model, nets, params):
        kind = model.lower()
        if element != "X" or kind not in TERMINALS:
            raise ValueError(f"element {element} {model} is not one of the kit devices {', '.join(TERMINALS)}")
        terminals = TERMINALS[kind]
        if len(nets) != len(terminals):
            raise ValueError(f"{kind} has {len(terminals)} terminals, the line gives {len(nets)}")
        unknown = sorted(set(params) - PARAMETERS[kind])
        if unknown:
            raise ValueError(f"parameters {', '.join(unknown)} are not read for {kind}")
        missing = [key.lower() for key in ("W", "L") if key not in params]
        if missing:
            raise ValueError(f"{kind} without {' or '.join(missing)}")
        values = {key: _number(value, key.lower()) for key, value in params.items()}
        for key, neutral in NEUTRAL.items():
            if key in values and values[key] != neutral:
                raise ValueError(f"{key.lower()}={values[key]:g}; only {key.lower()}={neutral} is drawn")
        w, l = (round(values[key] * 1e6, 6) for key in ("W", "L"))
        if w <= 0 or l <= 0:
            raise ValueError(f"w={w:g} um and l={l:g} um must both be positive")
        ng = values.get("NG", 1.0)
        if ng != int(ng) or ng < 1:
            raise ValueError(f"ng={ng:g} is not a whole number of fingers")
        nets = {terminal.upper(): net.name for terminal, net in zip(terminals, nets)}
        return Device(name, kind, w, l, int(ng), nets)


def _scan(path, text):
    """Names of the .subckt definitions, after refusing every line that a cell netlist should not hold."""
    defined, open_cell, ended, statement = [], None, False, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{path}, line {number}"
        if not line or line.startswith("*"):
            continue
        if ended:
            raise SchematicError(f"{where}: text after .end: {line[:60]!r}")
        if line.startswith("+"):
            if not statement:
                raise SchematicError(f"{where}: continuation with no line to continue")
            continue
        words = line.split()
        keyword = words[0].lower()
        statement = True
        if keyword == ".subckt":
            if open_cell:
                raise SchematicError(f"{where}: .subckt inside {open_cell}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            open_cell = words[1].upper()
            if open_cell in defined:
                raise SchematicError(f"{where}: {open_cell} is defined twice")
            defined.append(open_cell)
        elif keyword == ".ends":
            if not open_cell:
                raise SchematicError(f"{where}: .ends with no open .subckt")
            if len(words) > 1 and words[1].upper() != open_cell:
                raise SchematicError(f"{where}: .ends {words[1]} closes {open_cell}")
            open_cell = None
        elif keyword == ".end":
            ended = True
        elif keyword.startswith("x"):
            if not open_cell:
                raise SchematicError(f"{where}: instance outside any .subckt")
            if len(words) < 3:
                raise SchematicError(f"{where}: instance line too short: {line[:60]!r}")
        else:
            raise SchematicError(f"{where}: not a cell netlist statement: {line[:60]!r}")
    if open_cell:
        raise SchematicError(f"{path}: .subckt {open_cell} has no .ends")
    if not defined:
        raise SchematicError(f"{path}: no .subckt in the file")
    return defined


def read(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise SchematicError(f"cannot read the schematic netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not a text netlist ({error.reason} at byte {error.start})") from None
    # KLayout skips a line that it cannot parse with no more than a warning, so the text is scanned first
    defined = _scan(path, text)

    delegate = _Delegate()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        raise SchematicError(str(error).removesuffix(" in Netlist.read")) from None

    cells = {}
    for circuit in netlist.each_circuit():
        # an instance of a cell that is never defined gets an empty circuit of its own from KLayout
        if circuit.name not in defined:
            users = [
                user.name for user in netlist.each_circuit()
                if any(instance.circuit_ref().name == circuit.name for instance in user.each_subcircuit())
            ]
            raise SchematicError(
                f"{path}: {', '.join(users)} instantiates {circuit.name.split('(')[0]}, which is neither a kit "
                f"device ({', '.join(TERMINALS)}) nor a .subckt of the file"
            )
        cell = Cell(circuit.name, [pin.name() for pin in circuit.each_pin()], delegate.devices.get(circuit.name, []))
        for subcircuit in circuit.each_subcircuit():
            reference = subcircuit.circuit_ref()
            nets = {pin.name(): subcircuit.net_for_pin(pin.id()).name for pin in reference.each_pin()}
            cell.children.append(Child("X" + subcircuit.name, reference.name, nets))
        names = [device.name for device in cell.devices] + [child.name for child in cell.children]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SchematicError(f"{path}: {cell.name} holds {', '.join(twice)} more than once")
        cells[cell.name] = cell
    return Netlist(path, cells)


class SchematicCell:
    """Recipe of a block cell drawn at the sizes and connections of its xschem netlist, read when first needed.

    read_plan(path) turns the netlist into a plan with requests(); draw(layout, name, plan, devices) and
    circuit(name, plan) are the cell's own.
    """

    def __init__(self, netlist, read_plan, draw, circuit):
        self.netlist = Path(netlist)
        self.read_plan, self._draw, self._circuit = read_plan, draw, circuit
        self._plan = None

    def at(self, netlist):
        """The same cell drawn from another netlist."""
        return SchematicCell(netlist, self.read_plan, self._draw, self._circuit)

    def plan(self):
        if self._plan is None:
            self._plan = self.read_plan(self.netlist)
        return self._plan

    def requests(self):
        return self.plan().requests()

    def circuit(self, name):
        return self._circuit(name, self.plan())

    def draw(self, layout, name, devices):
        return self._draw(layout, name, self.plan(), devices)
