from dataclasses import dataclass, field


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


@dataclass
class Mos:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    length: int
    width: int
    area: int = 0
    perimeter: int = 0

    def line(self, name):
        return (
            f"X{name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
            f"L={um(self.length)} W={um(self.width)} nf=1 "
            f"ad={self.area / 1e6:.4g} as={self.area / 1e6:.4g} "
            f"pd={self.perimeter / 1000:.4g} ps={self.perimeter / 1000:.4g}"
        )


@dataclass
class Capacitor:
    top: str
    bottom: str
    model: str
    width: int
    length: int

    @property
    def nets(self):
        return [self.top, self.bottom]

    def line(self, name):
        return f"X{name} {self.top} {self.bottom} {self.model} W={um(self.width)} L={um(self.length)}"


@dataclass
class Instance:
    cell: str
    nets: list

    def line(self, name):
        return f"X{name} {' '.join(self.nets)} {self.cell}"


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def mos(self, **values):
        self.elements.append(Mos(**values))

    def capacitor(self, **values):
        self.elements.append(Capacitor(**values))

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            if isinstance(element, Mos):
                found.update((element.drain, element.gate, element.source, element.body))
            else:
                found.update(element.nets)
        return found

    def text(self, generator=None):
        lines = []
        if generator:
            lines.append(f"* {self.name}: written by {generator}, do not edit")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        counts = {}
        for element in self.elements:
            prefix = "M" if isinstance(element, Mos) else "C" if isinstance(element, Capacitor) else "I"
            counts[prefix] = counts.get(prefix, 0) + 1
            lines.append(element.line(f"{prefix}{counts[prefix]}"))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
