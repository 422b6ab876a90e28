import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int
    l: int

    @property
    def kind(self):
        return {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[self.model]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)

    def terminals(self, net):
        found = []
        for device in self.devices.values():
            for role in ("drain", "gate", "source"):
                if getattr(device, role) == net:
                    found.append((device.name, role))
        return found


class CdlError(ValueError):
    pass


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+)(u|n)?", text.strip().lower())
    if not match:
        raise CdlError(f"unreadable size {text!r}")
    value = float(match.group(1)) * {"u": 1000.0, "n": 1.0, None: 1e9}[match.group(2)]
    return int(round(value))


def read(path):
    text = Path(path).read_text()
    cells = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            current = Subcircuit(words[1], words[2:])
            cells[current.name] = current
        elif words[0].upper() == ".ENDS":
            current = None
        elif line.startswith("*.PININFO") and current:
            for item in words[1:]:
                pin, direction = item.split(":")
                current.directions[pin] = direction
        elif line.startswith("*"):
            continue
        elif current and words[0][0].upper() == "M":
            if len(words) < 6:
                raise CdlError(f"{path}:{number}: short device line")
            params = dict(word.lower().split("=", 1) for word in words[6:])
            if "w" not in params or "l" not in params:
                raise CdlError(f"{path}:{number}: device without w and l")
            current.devices[words[0]] = Device(words[0], *words[1:6], nanometres(params["w"]), nanometres(params["l"]))
        else:
            raise CdlError(f"{path}:{number}: unparsed line {line!r}")
    if not cells:
        raise CdlError(f"{path}: no subcircuit")
    return cells
