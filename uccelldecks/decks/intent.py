import tomllib
from dataclasses import dataclass
from pathlib import Path

from uccelldecks.tech import GROUND_NET, RAIL_NET

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_INTENT = ROOT / "cells" / "domains.toml"


class DeckError(Exception):
    pass


@dataclass
class Supply:
    domain: str
    net: str
    level: int


@dataclass
class Converter:
    pin: str
    count: int
    w: float
    l: float


@dataclass
class CellIntent:
    pins: dict
    converters: list
    clocks: list


@dataclass
class Intent:
    rail: str
    domains: list
    cells: dict
    ports: dict | None
    files: list


def read_toml(path, what):
    if not Path(path).is_file():
        raise DeckError(f"no {what} {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise DeckError(f"cannot read the {what} {path}: {error}") from None


def text_table(value, where):
    if not isinstance(value, dict) or not all(isinstance(item, str) for item in value.values()):
        raise DeckError(f"{where} must be a table of names")
    return dict(value)


def cell_intent(name, entry, path):
    where = f"{path}: cell.{name}"
    if not isinstance(entry, dict):
        raise DeckError(f"{where} must be a table")
    pins = text_table(entry.get("pins", {}), f"{where}.pins")
    converters = []
    items = entry.get("converter", [])
    if not isinstance(items, list):
        raise DeckError(f"{where}.converter must be a list of tables")
    for item in items:
        if not isinstance(item, dict) or set(item) != {"pin", "count", "w", "l"}:
            raise DeckError(f"{where}.converter entries need exactly pin, count, w and l")
        pin, count, w, l = item["pin"], item["count"], item["w"], item["l"]
        if pin not in pins:
            raise DeckError(f"{where}.converter names pin {pin!r}, which pins does not declare")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DeckError(f"{where}.converter count of {pin} must be a whole number of at least 1")
        for size in (w, l):
            if isinstance(size, bool) or not isinstance(size, (int, float)) or size <= 0:
                raise DeckError(f"{where}.converter w and l of {pin} must be positive sizes in um")
        converters.append(Converter(pin, count, float(w), float(l)))
    clocks = entry.get("clocks", [])
    if not isinstance(clocks, list) or not all(clock in pins for clock in clocks):
        raise DeckError(f"{where}.clocks must list pins that pins declares")
    return CellIntent(pins, converters, list(clocks))


def read_intent(library, extra=None):
    data = read_toml(library, "domain intent")
    supplies = data.get("supplies")
    if not isinstance(supplies, dict):
        raise DeckError(f"{library}: no [supplies] table")
    rail = supplies.get("rail")
    domains = [key for key in supplies if key != "rail"]
    if rail not in domains:
        raise DeckError(f"{library}: [supplies] rail must name one of its domains")
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise DeckError(f"{library}: cell must be a table of cells")
    intent = Intent(rail, domains, {name: cell_intent(name, entry, library) for name, entry in cells.items()},
                    None, [str(library)])
    if extra is None:
        return intent

    # the block intent adds ports, cells and domains to the library's
    data = read_toml(extra, "intent file")
    if not {"ports", "cell"} & set(data):
        raise DeckError(f"{extra}: no [ports] table and no [cell.NAME] table")
    if "supplies" in data:
        added = data["supplies"]
        if not isinstance(added, dict) or added.get("rail", rail) != rail:
            raise DeckError(f"{extra}: [supplies] must keep the rail domain {rail}")
        intent.domains += [key for key in added if key != "rail" and key not in intent.domains]
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise DeckError(f"{extra}: cell must be a table of cells")
    intent.cells.update({name: cell_intent(name, entry, extra) for name, entry in cells.items()})
    if "ports" in data:
        intent.ports = text_table(data["ports"], f"{extra}: ports")
    intent.files.append(str(extra))
    return intent


def parse_supplies(text, intent):
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise DeckError(f"--supplies {text!r} has an empty item")
    supplies = []
    for index, item in enumerate(items):
        domain, equals, net = (part.strip() for part in item.partition("="))
        if equals and not net or not domain:
            raise DeckError(f"--supplies item {item!r} is not DOMAIN or DOMAIN=NET")
        if domain not in intent.domains:
            raise DeckError(f"unknown domain {domain} in --supplies; the domain intent knows "
                            f"{', '.join(intent.domains)}")
        supplies.append(Supply(domain, net or (RAIL_NET if index == 0 else domain), len(items) - index))
    if supplies[0].domain != intent.rail:
        raise DeckError(f"--supplies must list the rail domain {intent.rail} first")
    for key in ("domain", "net"):
        names = [getattr(supply, key) for supply in supplies]
        if len(set(names)) != len(names):
            raise DeckError(f"--supplies names a {key} twice")
    if GROUND_NET in {supply.net for supply in supplies}:
        raise DeckError(f"--supplies puts a domain on the ground net {GROUND_NET}")
    return supplies

