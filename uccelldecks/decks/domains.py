import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from uccelldecks.decks import island
from uccelldecks.decks.extract import ExtractionError, extract
from uccelldecks.decks.intent import LIBRARY_INTENT, Converter, DeckError, parse_supplies, read_intent
from uccelldecks.decks.report import CellReport, Finding, Run, text_lines, write
from uccelldecks.decks.trace import Trace
from uccelldecks.tech import GROUND_NET, KIT_PREFIX, RAIL_BANDS, ROW_HEIGHT, RULES

KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
SIZE_TOLERANCE_NM = 5

RULES_TEXT = {
    "D1": "a lower-swing net at the gate of a PMOS whose source side is a higher supply, or a PMOS gate of "
          "unknown swing",
    "D2": "an NWell holding PMOS on different supplies, tied to another supply than its PMOS, or tied to none",
    "D3": "a VDDL Metal1 shape on a shared rail band, a net carrying two supply labels, or a signal port on a "
          "supply net",
    "D4": "an NWell off the VDDH net closer than NW.b1 to a VDDH NWell, or a VDDL island outside the window",
}


def device_marker(device):
    return db.DBox(device.location.x - 0.05, device.location.y - 0.05,
                   device.location.x + 0.05, device.location.y + 0.05)


def sized(device, converter):
    return (abs(round(device.w * 1000) - round(converter.w * 1000)) <= SIZE_TOLERANCE_NM
            and abs(round(device.l * 1000) - round(converter.l * 1000)) <= SIZE_TOLERANCE_NM)


def describe_device(device):
    return f"{device.model} {device.name} W/L {device.w:.3f}/{device.l:.3f} um"


@dataclass
class Allowance:
    path: tuple
    cell: str
    converter: Converter
    nets: set
    devices: list = field(default_factory=list)


def d1_findings(trace, extraction, intent, report):
    # the converter gates of a cell instance count against the innermost instance that declares them
    allowances = []
    for path, circuit in extraction.instances.items():
        entry = intent.cells.get(circuit.name)
        for converter in entry.converters if entry else ():
            allowances.append(Allowance(path, circuit.name, converter, extraction.labelled(path, converter.pin)))
    allowances.sort(key=lambda allowance: -len(allowance.path))

    for device in trace.devices:
        if device.kind != "pmos" or device.gate in trace.ground:
            continue
        gate = trace.level(device.gate)
        sides = [trace.level(index) for index in (device.source, device.drain)]
        sides = [level for level in sides if level is not None]
        side = max(sides) if sides else None
        net = extraction.name(device.gate)
        if gate is None and trace.tied_low(device.gate):
            report.notes.append(f"D1 not judged: {describe_device(device)} has its gate net {net} tied low")
            continue
        if gate is None:
            report.findings.append(Finding("D1", f"{describe_device(device)}: gate net {net} has no known high level",
                                           [device_marker(device)]))
            continue
        if side is None or gate >= side:
            continue
        swing = f"gate net {net} swings to {trace.domain(gate)}, source side {trace.domain(side)}"
        allowance = next((allowance for allowance in allowances
                          if device.path[:len(allowance.path)] == allowance.path and device.gate in allowance.nets),
                         None)
        if allowance is None:
            report.findings.append(Finding("D1", f"{describe_device(device)}: {swing}", [device_marker(device)]))
        elif not sized(device, allowance.converter):
            converter = allowance.converter
            report.findings.append(Finding(
                "D1", f"{describe_device(device)}: {swing}; the intent of {allowance.cell} allows "
                      f"{converter.pin} only at W/L {converter.w:.3f}/{converter.l:.3f} um",
                [device_marker(device)]))
        else:
            allowance.devices.append(device)

    for allowance in sorted(allowances, key=lambda allowance: (allowance.path, allowance.converter.pin)):
        devices = allowance.devices
        if not devices:
            continue
        where = "/".join(allowance.path + (allowance.converter.pin,))
        names = "; ".join(describe_device(device) for device in devices)
        plural = "" if len(devices) == 1 else "s"
        text = f"{where} reaches {len(devices)} {trace.rail.domain} PMOS gate{plural} ({names})"
        if len(devices) > allowance.converter.count:
            report.findings.append(Finding(
                "D1", f"{text} where the intent of {allowance.cell} allows {allowance.converter.count}",
                [device_marker(device) for device in devices]))
        else:
            report.notes.append(f"D1 allowed: {text}, {allowance.converter.count} allowed")


def d2_findings(trace, extraction, report):
    wells = {}
    for device in trace.devices:
        if device.kind == "pmos" and device.bulk is not None:
            wells.setdefault(device.bulk, []).append((device, trace.source_supplies(device)))
    for bulk, members in sorted(wells.items()):
        held = set().union(*(sources for _, sources in members))
        tie = trace.supply.get(bulk)
        if tie is None:
            # an untied well floats whatever its PMOS sources are, so it is a finding on its own
            sources = f"on {', '.join(sorted(held))}" if held else "on no known supply"
            tied = "tied to ground" if bulk in trace.ground else "tied to no supply"
            report.findings.append(Finding(
                "D2", f"NWell {extraction.name(bulk)} holds {len(members)} PMOS {sources} and is {tied}",
                [device_marker(device) for device, _ in members]))
            continue
        for device, sources in members:
            if sources and sources != {tie.domain}:
                report.findings.append(Finding(
                    "D2", f"{describe_device(device)} has its source on {', '.join(sorted(sources))} in an NWell "
                          f"tied to {tie.domain}", [device_marker(device)]))


def d3_findings(trace, extraction, supplies, report):
    dbu = extraction.layout.dbu
    for index, names in trace.shorts:
        markers = [db.DBox(point, point).enlarged(0.05, 0.05) for _, point in extraction.label_points(index)]
        report.findings.append(Finding(
            "D3", f"supply short: one net carries {' and '.join(names)}", markers))

    for index, ports, names in trace.port_shorts:
        markers = [db.DBox(point, point).enlarged(0.05, 0.05)
                   for text, point in extraction.label_points(index) if text in ports]
        plural = "s" if len(ports) > 1 else ""
        report.findings.append(Finding(
            "D3", f"signal port{plural} {', '.join(ports)} on the supply net {' and '.join(names)}", markers))

    low_nets = {supply.net for supply in supplies[1:]}
    metal = extraction.layers["metal1"]
    for net in extraction.nets:
        labels = sorted(net.labels & low_nets)
        if not labels:
            continue
        for part in net.parts:
            shapes = extraction.l2n.shapes_of_net(part.net, metal, False)
            if shapes.is_empty():
                continue
            box = shapes.bbox()
            for bottom, top in RAIL_BANDS:
                band = db.Region(db.Box(box.left - 1, round(bottom / 1000 / dbu), box.right + 1,
                                        round(top / 1000 / dbu)))
                for polygon in shapes.interacting(band).each():
                    report.findings.append(Finding(
                        "D3", f"Metal1 of {labels[0]} in {part.circuit.name} reaches the rail band "
                              f"y {bottom / 1000:.2f} to {top / 1000:.2f} um in the frame of {part.circuit.name}",
                        [polygon.transformed(part.trans).to_dtype(dbu)]))


@dataclass
class Wells:
    vddh: db.Region
    islands: db.Region
    names: list = field(default_factory=list)


def net_wells(extraction, supplies):
    # VDDH wells carry the rail label; islands are tied to a low supply and nothing else
    rail = supplies[0].net
    low = {supply.net for supply in supplies[1:]}
    wells = Wells(db.Region(), db.Region())
    for net in extraction.nets:
        region = extraction.region(net.index, "nwell")
        if region.is_empty():
            continue
        if rail in net.labels:
            wells.vddh += region
            continue
        lows = sorted(net.labels & low)
        if lows and not net.labels & {rail, GROUND_NET} and not net.substrate:
            wells.islands += region
            wells.names.append((region, f"island on {lows[0]}"))
        elif net.labels:
            wells.names.append((region, f"NWell on {', '.join(sorted(net.labels))}"))
        else:
            wells.names.append((region, "untied NWell"))
    return wells


def well_name(wells, polygon):
    probe = db.Region(polygon)
    names = sorted({name for region, name in wells.names if not region.interacting(probe).is_empty()})
    return " and ".join(names) or "untied NWell"


def d4_findings(layout, cell, extraction, supplies, kit_path, report):
    wells = net_wells(extraction, supplies)
    own = island.measure_wells(layout, cell, wells.vddh)
    if not own:
        return
    dbu = layout.dbu
    measured = [(item, db.DCplxTrans()) for item in own]
    row = island.is_row_cell(layout, cell)
    if row:
        # a row cell is measured between kit neighbours in both flips
        if kit_path is None or not Path(kit_path).is_file():
            raise DeckError(f"{cell.name}: rule D4 needs the kit's standard-cell GDS (--kit) to place "
                            "neighbours beside the cell")
        array, top = island.array_layout(layout, cell.name, island.read_gds(str(kit_path)))
        placements = [instance.dcplx_trans for instance in top.each_inst() if instance.cell.name == cell.name]
        array_wells = net_wells(extract(array, top), supplies)
        measured = [(item, trans) for item in island.measure_wells(array, top, array_wells.vddh)
                    for trans in placements for mine in own
                    if (trans * mine.box).to_itype(dbu) == item.box.to_itype(dbu)]

    skipped = set()
    islands = wells.islands
    for mine in own:
        box = mine.box
        where = f"{well_name(wells, mine.polygon)} ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
        placed = [(item, trans) for item, trans in measured if (trans * box).to_itype(dbu) == item.box.to_itype(dbu)]
        if row and not placed:
            report.findings.append(Finding(
                "D4", f"{where}: joins a VDDH NWell of its kit neighbours in the row", [box]))
        nearest = [(item, trans) for item, trans in placed if item.distance is not None]
        if placed and not nearest or not row and mine.distance is None:
            report.notes.append(f"D4: {where}: no VDDH NWell")
        elif nearest:
            item, trans = min(nearest, key=lambda entry: entry[0].distance)
            point = trans.inverted() * item.nearest
            text = (f"{where}: {item.distance:.3f} um to the VDDH NWell of {item.cells} at "
                    f"({point.x:.3f}, {point.y:.3f}) um")
            if item.too_close:
                report.findings.append(Finding(
                    "D4", f"{text}, closer than {RULES['NW_b1'] / 1000:.2f} um", [box, db.DBox(point, point)]))
            else:
                report.notes.append(f"D4: {text}")
        if islands.interacting(db.Region(mine.polygon)).is_empty():
            continue
        findings, outside = island.window_findings(layout, cell, mine.polygon)
        skipped.update(outside)
        for text in findings:
            report.findings.append(Finding("D4", f"{where}: {text}", [box]))
    for name in sorted(skipped):
        report.notes.append(f"D4: the island window is not applied in {name}, which is not a row cell "
                            f"(no prBoundary {ROW_HEIGHT / 1000:.2f} um high)")


def check_cell(layout, cell, supplies, intent, kit_path):
    extraction = extract(layout, cell)
    kit = cell.name.startswith(KIT_PREFIX)
    entry = intent.cells.get(cell.name)
    declared = entry.pins if entry else intent.ports or {}
    trace = Trace(extraction, supplies, declared, kit and entry is None)
    report = CellReport(cell.name, kit, len(extraction.devices))
    d1_findings(trace, extraction, intent, report)
    d2_findings(trace, extraction, report)
    d3_findings(trace, extraction, supplies, report)
    d4_findings(layout, cell, extraction, supplies, kit_path, report)
    return report


def default_kit():
    root = os.environ.get("PDK_ROOT")
    return str(Path(root) / KIT_GDS) if root else None


def arguments():
    parser = argparse.ArgumentParser(
        prog="uccelldecks check domains",
        description="Traces every MOS gate to the supply of its driver and reports domain faults (D1 to D4). "
                    "When every checked cell is a kit cell (sg13g2_*), as on the kit's own library, findings are "
                    "reported and the exit code stays 0.")
    parser.add_argument("gds")
    parser.add_argument("--supplies", required=True,
                        help="domains from the highest supply down, the rail domain first, each DOMAIN or "
                             "DOMAIN=NET; the rail's net defaults "
                             "to VDD and every other domain's to its own name")
    parser.add_argument("--intent", metavar="FILE",
                        help="block intent read on top of cells/domains.toml: [ports] PIN = \"DOMAIN\" for the "
                             "checked block, and [cell.NAME] tables that add to the library's")
    parser.add_argument("--cell", nargs="+", action="extend", default=[], metavar="NAME")
    parser.add_argument("--report", metavar="PREFIX", help="write PREFIX.txt, PREFIX.json and PREFIX.lyrdb")
    parser.add_argument("--kit", default=default_kit(),
                        help="the kit's standard-cell GDS, whose cells neighbour a row cell for rule D4")
    return parser


def main(argv=None):
    try:
        args = arguments().parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    run = Run("domains", RULES_TEXT, args.gds, [], {})
    intent = None
    supplies = []
    names = []
    try:
        intent = read_intent(LIBRARY_INTENT, args.intent)
        supplies = parse_supplies(args.supplies, intent)
        layout = island.read_gds(args.gds)
        names = args.cell or sorted(cell.name for cell in layout.top_cells())
        for name in names:
            if layout.cell(name) is None:
                raise DeckError(f"no cell {name} in {args.gds}")
    except DeckError as error:
        run.errors.append(str(error))
        names = []
    run.header = ["supplies: " + ", ".join(f"{supply.domain} on net {supply.net}" for supply in supplies),
                  "intent: " + ", ".join(intent.files) if intent else "intent: not read"]
    run.details = {"supplies": [{"domain": supply.domain, "net": supply.net} for supply in supplies],
                   "intent": intent.files if intent else []}

    for name in names:
        try:
            run.reports.append(check_cell(layout, layout.cell(name), supplies, intent, args.kit))
        except (DeckError, ExtractionError) as error:
            run.errors.append(str(error))
    run.gating = not names or not all(name.startswith(KIT_PREFIX) for name in names)

    print("\n".join(text_lines(run)))
    for error in run.errors:
        print(f"uccelldecks check domains: cannot run: {error}", file=sys.stderr)
    if args.report:
        try:
            write(run, args.report)
        except (OSError, RuntimeError) as error:
            print(f"uccelldecks check domains: cannot write the report: {error}", file=sys.stderr)
            return 2
    return run.status
