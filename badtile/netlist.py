"""SPICE netlist of what was drawn, from the primitives' own connectivity."""

from dataclasses import dataclass, field

TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("plus", "minus", "bulk"),
    "cap_cmim": ("plus", "minus"),
}


def _um(value):
    return f"{value:.6g}u"


@dataclass
class Instance:
    name: str
    kind: str
    nets: dict
    w: float
    l: float
    ng: int = 1

    def line(self):
        pins = " ".join(self.nets[t] for t in TERMINALS[self.kind])
        fingers = f" ng={self.ng}" if self.kind.startswith("sg13_") else ""
        return f"X{self.name} {pins} {self.kind} w={_um(self.w)} l={_um(self.l)}{fingers}"


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def add(self, name, kind, w, l, ng=1, **nets):
        if kind not in TERMINALS:
            raise ValueError(f"{self.name}.{name}: no netlist form for device kind {kind!r}")
        missing = [t for t in TERMINALS[kind] if t not in nets]
        if missing:
            raise ValueError(f"{self.name}.{name}: terminals {missing} are not connected")
        if any(i.name == name for i in self.instances):
            raise ValueError(f"{self.name}: instance {name} drawn twice")
        instance = Instance(name, kind, dict(nets), w, l, ng)
        self.instances.append(instance)
        return instance

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for instance in self.instances:
            seen.update(dict.fromkeys(instance.nets.values()))
        return list(seen)

    def spice(self):
        unknown = [p for p in self.ports if not self._used(p)]
        if unknown:
            raise ValueError(f"{self.name}: ports {unknown} reach no device")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def _used(self, port):
        return any(port in instance.nets.values() for instance in self.instances)

    def write(self, path, header=None):
        text = self.spice()
        if header:
            text = "".join(f"* {line}\n" for line in header.splitlines()) + text
        with open(path, "w") as handle:
            handle.write(text)
