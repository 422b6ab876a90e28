import tomllib
from dataclasses import dataclass
from pathlib import Path

CANDIDATES = tuple(round(0.60 + 0.05 * step, 2) for step in range(12))
TEMPERATURES = (-40, 25, 125)

# the corner's VDDL as a share of the typical one, from the architecture's section Corners and VDDL
SHARES = {"typ": 1.0, "slow": 0.9}

# the rows that decide the typical VDDL, by the rule of the same section and review findings R5, R19 and H2
PICKED_ROWS = (
    "lcfff_errors",
    "lcfff_errors_low_vddl",
    "pulse_hold",
    "lcsa_errors",
    "write_margin",
    "write_margin_low_vddl",
    "lcfff_leak",
    "lcsa_leak",
    "lcfff_fmax",
    "lcfff_dq",
    "lcsa_dq",
)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float | None
    most: float | None
    corners: tuple
    temps: tuple | None

    # a row without temperatures is judged at each corner's own
    def points(self, corners):
        for corner in corners:
            if corner.name in self.corners:
                for temp in self.temps or (corner.temp,):
                    yield corner.name, temp

    # A figure that meets a lone max only by being negative fails, as signoff judges it.
    def negative(self, value):
        return self.least is None and self.most is not None and value < 0 <= self.most

    def breaks(self, value):
        return (self.negative(value) or (self.least is not None and value < self.least)
                or (self.most is not None and value > self.most))

    @property
    def limit(self):
        bounds = []
        if self.least is not None:
            bounds.append(f"at least {self.least:g}")
        if self.most is not None:
            bounds.append(f"at most {self.most:g}")
        return " and ".join(bounds)


@dataclass(frozen=True)
class Configuration:
    corners: tuple
    benches: dict
    rows: dict
    cells: tuple

    def picked_rows(self):
        missing = [name for name in PICKED_ROWS if name not in self.rows]
        if missing:
            raise SweepError(f"the configuration has no row {', '.join(missing)}")
        return [self.rows[name] for name in PICKED_ROWS]


def read_toml(path, seen):
    if path in seen:
        raise SweepError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from error


def tables(path, root, seen=None):
    seen = set() if seen is None else seen
    document = read_toml(path, seen)
    found = [document]
    included = document.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += tables(root / name, root, seen)
    return found


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SweepError(f"{what} is {value!r}, not a number")
    return float(value)


def read(path, root=Path(".")):
    root = Path(root)
    documents = tables(root / path, root)
    if any("limits" in document for document in documents):
        raise SweepError("the configuration tightens bars in [limits], which the sweep does not read")

    corners = []
    for entry in (corner for document in documents for corner in document.get("corner", [])):
        name = entry.get("name")
        if name not in SHARES:
            raise SweepError(f"corner {name!r} has no VDDL share; the sweep knows {', '.join(SHARES)}")
        corners.append(Corner(name, entry.get("process"), number(entry.get("vdd"), f"corner {name}'s vdd"),
                              int(number(entry.get("temp"), f"corner {name}'s temp"))))
    if sorted(corner.name for corner in corners) != sorted(SHARES):
        raise SweepError(f"the configuration's corners are {', '.join(c.name for c in corners)}, "
                         f"not {', '.join(SHARES)} once each")

    benches = {}
    for entry in (bench for document in documents for bench in document.get("bench", [])):
        if entry.get("name") in benches or not entry.get("name"):
            raise SweepError(f"bench {entry.get('name')!r} is unnamed or named twice")
        if ("deck" in entry) == ("command" in entry):
            raise SweepError(f"bench {entry['name']} needs a deck or a command")
        benches[entry["name"]] = entry

    rows = {}
    for entry in (spec for document in documents for spec in document.get("spec", [])):
        name = entry.get("name")
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        if not name or name in rows or not dot:
            raise SweepError(f"spec row {name!r} is unnamed, named twice or has no figure BENCH.NAME")
        least = number(entry["min"], f"row {name}'s min") if "min" in entry else None
        most = number(entry["max"], f"row {name}'s max") if "max" in entry else None
        temps = entry.get("at", {}).get("temp")
        rows[name] = Row(name, bench, figure, least, most,
                         tuple(entry.get("corners", [corner.name for corner in corners])),
                         tuple(int(number(temp, f"row {name}'s temp")) for temp in temps) if temps else None)

    cells = tuple(cell for document in documents for cell in document.get("library", {}).get("cells", []))
    return Configuration(tuple(corners), benches, rows, cells)
