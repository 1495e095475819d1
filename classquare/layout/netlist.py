import re
from dataclasses import dataclass

from ..errors import ClassquareError

PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
SIZES = ("w", "l")


@dataclass(frozen=True)
class Instance:
    """One device of a flat subcircuit: kind as the kit names it, terminals in the model's order."""
    name: str
    kind: str
    terminals: tuple
    w: float
    l: float


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple

    def of_kind(self, *kinds):
        return [instance for instance in self.instances if instance.kind in kinds]


def lines_of(text):
    """(line number, text) of every statement, with continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}")
        else:
            found.append((number, line))
    return found


def instance(kit, models, number, line):
    words = line.split()
    name = words[0][1:]
    sizes = {}
    while len(words) > 1 and "=" in words[-1]:
        matched = PARAMETER.match(words.pop())
        if not matched:
            raise ClassquareError(f"netlist line {number} has a garbled parameter: {line}")
        sizes[matched.group(1).lower()] = float(matched.group(2))
    if not name or len(words) < 3:
        raise ClassquareError(f"netlist line {number} is no device: {line}")
    model, terminals = words[-1], tuple(words[1:-1])
    if model not in models:
        raise ClassquareError(f"netlist line {number} uses model {model}, which kit {kit.name} has no layout for: {line}")
    kind = models[model]
    if set(sizes) != set(SIZES):
        raise ClassquareError(f"netlist line {number} must give exactly w and l: {line}")
    wanted = 2 if kind == "mim" else 4
    if len(terminals) != wanted:
        raise ClassquareError(f"netlist line {number} gives {model} {len(terminals)} terminals, not {wanted}: {line}")
    return Instance(name, kind, terminals, sizes["w"], sizes["l"])


def read(kit, text, cell):
    """The subcircuit cell in a rendered netlist, with every X line as an Instance of one of the kit's devices."""
    models = {entry["model"]: kind for kind, entry in kit.devices.items()}
    ports, found, inside = None, [], False
    for number, line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ClassquareError(f"netlist line {number} names no subcircuit: {line}")
            inside = words[1] == cell
            if inside:
                ports = tuple(words[2:])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found.append(instance(kit, models, number, line))
        elif inside:
            raise ClassquareError(f"netlist line {number} is not a device of subcircuit {cell}: {line}")
    if ports is None:
        raise ClassquareError(f"the netlist holds no subcircuit {cell}")
    names = [entry.name for entry in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ClassquareError(f"subcircuit {cell} names devices more than once: {', '.join(twice)}")
    return Subcircuit(cell, ports, tuple(found))
