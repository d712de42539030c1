"""SPICE netlist of what was drawn, from the primitives' own connectivity."""

from dataclasses import dataclass, field

MOS_TERMINALS = ("d", "g", "s", "b")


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
        pins = " ".join(self.nets[t] for t in MOS_TERMINALS)
        return f"X{self.name} {pins} {self.kind} w={_um(self.w)} l={_um(self.l)} ng={self.ng}"


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def add(self, name, kind, w, l, ng=1, **nets):
        missing = [t for t in MOS_TERMINALS if t not in nets]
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
