import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

RESULTS = ("clean", "findings", "cannot run")


@dataclass
class Finding:
    rule: str
    message: str
    markers: list


@dataclass
class CellReport:
    cell: str
    kit: bool
    devices: int
    findings: list = field(default_factory=list)
    notes: list = field(default_factory=list)


@dataclass
class Run:
    deck: str
    rules: dict
    gds: str
    header: list
    details: dict
    reports: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    gating: bool = True

    @property
    def status(self):
        findings = sum(len(report.findings) for report in self.reports)
        return 2 if self.errors else 1 if findings and self.gating else 0

    def counts(self):
        found = {rule: 0 for rule in self.rules}
        for report in self.reports:
            for finding in report.findings:
                found[finding.rule] += 1
        return found


def marker_text(marker):
    if isinstance(marker, db.DBox):
        return f"({marker.center().x:.3f}, {marker.center().y:.3f})"
    box = marker.bbox()
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def marker_list(marker):
    box = marker if isinstance(marker, db.DBox) else marker.bbox()
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def text_lines(run):
    lines = [f"{run.deck} check of {run.gds}", *run.header]
    for report in run.reports:
        for note in report.notes:
            lines.append(f"{report.cell}: {note}")
        for finding in report.findings:
            where = ", ".join(marker_text(marker) for marker in finding.markers)
            line = f"{report.cell}: {finding.rule} finding: {finding.message}"
            lines.append(f"{line} at {where}" if where else line)
        lines.append(f"{report.cell}: devices {report.devices}, findings {len(report.findings)}")
    for error in run.errors:
        lines.append(f"cannot run: {error}")
    lines.append("findings by rule: " + ", ".join(f"{rule} {number}" for rule, number in run.counts().items()))
    if not run.gating:
        lines.append("every checked cell is a kit cell: findings are reported and do not gate")
    lines.append(f"result: {RESULTS[run.status]}")
    return lines


def json_report(run):
    return {
        "gds": run.gds,
        **run.details,
        "cells": [{"cell": report.cell, "kit": report.kit, "devices": report.devices, "notes": report.notes,
                   "findings": [{"rule": finding.rule, "message": finding.message,
                                 "markers": [marker_list(value) for value in finding.markers]}
                                for finding in report.findings]}
                  for report in run.reports],
        "counts": run.counts(),
        "gating": run.gating,
        "errors": run.errors,
        "result": RESULTS[run.status],
        "status": run.status,
    }


def marker_database(run):
    database = rdb.ReportDatabase(run.deck)
    database.generator = f"uccelldecks check {run.deck}"
    database.original_file = run.gds
    if len(run.reports) == 1:
        database.top_cell_name = run.reports[0].cell
    categories = {}
    for rule, description in run.rules.items():
        categories[rule] = database.create_category(rule)
        categories[rule].description = description
    for report in run.reports:
        cell = database.create_cell(report.cell)
        for finding in report.findings:
            item = database.create_item(cell.rdb_id(), categories[finding.rule].rdb_id())
            item.add_value(finding.message)
            for value in finding.markers:
                item.add_value(value)
    return database


def write(run, prefix):
    lines = text_lines(run)
    Path(prefix).parent.mkdir(parents=True, exist_ok=True)
    Path(f"{prefix}.txt").write_text("\n".join(lines) + "\n")
    Path(f"{prefix}.json").write_text(json.dumps(json_report(run), indent=2) + "\n")
    marker_database(run).save(f"{prefix}.lyrdb")
