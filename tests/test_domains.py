import json
import os
import re
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cases import domains_layouts as cases
from cases import library_mutations as mutations
from uccelldecks import cdl, cli
from uccelldecks.decks import domains, trace
from uccelldecks.decks.extract import extract
from uccelldecks.layout import build

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_GDS = KIT / "gds/sg13g2_stdcell.gds"
KIT_CDL = KIT / "cdl/sg13g2_stdcell.cdl"
SUPPLIES = ["--supplies", "VDDH,VDDL"]
D_LOW = {"D": "VDDL"}
D_HIGH = {"D": "VDDH"}
CONVERTER = [("D", 1, 0.30, 0.13)]


def write_intent(path, pins=None, converters=(), ports=None, name=cases.NAME):
    lines = []
    if pins is not None:
        lines.append(f"[cell.{name}]")
        lines.append("pins = {" + ", ".join(f'{pin} = "{domain}"' for pin, domain in pins.items()) + "}")
        items = [f'{{pin = "{pin}", count = {count}, w = {w}, l = {l}}}' for pin, count, w, l in converters]
        if items:
            lines.append(f"converter = [{', '.join(items)}]")
    if ports is not None:
        lines.append("[ports]")
        lines += [f'{pin} = "{domain}"' for pin, domain in ports.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def check(tmp_path, gds, *options, pins=None, converters=(), ports=None, name=cases.NAME):
    arguments = [str(gds), *SUPPLIES, "--report", str(tmp_path / "report"), *options]
    if pins is not None or ports is not None:
        intent = write_intent(tmp_path / "intent.toml", pins, converters, ports, name)
        arguments += ["--intent", str(intent)]
    status = domains.main(arguments)
    return status, json.loads((tmp_path / "report.json").read_text())


def run(tmp_path, case, *options, name=cases.NAME, **intent):
    gds = cases.draw(tmp_path / "case.gds", case, name=name)
    return check(tmp_path, gds, *options, name=name, **intent)


def findings(report, rule):
    return [finding["message"] for cell in report["cells"] for finding in cell["findings"] if finding["rule"] == rule]


def notes(report):
    return [note for cell in report["cells"] for note in cell["notes"]]


def kit_subcircuit(tmp_path, name):
    text = KIT_CDL.read_text()
    match = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert match, f"{name} is not in the kit's CDL"
    path = tmp_path / f"{name}.cdl"
    path.write_text(match.group(0) + "\n")
    return cdl.read(path)[name]


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_dfrbp_1"])
def test_extractor_matches_the_kit_schematic(tmp_path, name):
    schematic = kit_subcircuit(tmp_path, name)
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    extraction = extract(layout, layout.cell(name))
    drawn = sorted((device.model, round(device.w * 1000), round(device.l * 1000)) for device in extraction.devices)
    expected = sorted((device.model, device.w, device.l) for device in schematic.devices.values())
    assert len(drawn) == len(schematic.devices)
    assert drawn == expected


def test_extractor_tells_thick_oxide_devices(tmp_path):
    def build_devices(sketch):
        for kind in ("pmos", "nmos"):
            for thick in (False, True):
                sketch.mos(kind, "VSS", "VDD" if kind == "pmos" else "VSS", f"{kind}{thick}", thick=thick)

    gds = cases.draw(tmp_path / "thick.gds", dict(build=build_devices))
    layout = db.Layout()
    layout.read(str(gds))
    models = sorted(device.model for device in extract(layout, layout.cell(cases.NAME)).devices)
    assert models == ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]


def test_extractor_follows_flips_and_rotations(tmp_path):
    gds = cases.nested(tmp_path / "nested.gds", cases.vddl_driver(), [0, 1, 2, 3])
    layout = db.Layout()
    layout.read(str(gds))
    extraction = extract(layout, layout.cell(f"{cases.NAME}_parent"))
    assert len(extraction.devices) == 8 * 4
    assert {round(device.w, 3) for device in extraction.devices} == {0.5}
    status, report = check(tmp_path, gds)
    assert status == 1
    assert len(findings(report, "D1")) == 8
    assert sum(note.startswith("D4: island") for note in notes(report)) == 8


def test_vddl_into_a_vddh_inverter(tmp_path):
    status, report = run(tmp_path, cases.vddl_into_vddh_inverter(), pins=D_LOW)
    assert status == 1
    assert len(findings(report, "D1")) == 1
    assert "gate net D swings to VDDL, source side VDDH" in findings(report, "D1")[0]


def test_vddl_into_nmos_only(tmp_path):
    status, report = run(tmp_path, cases.vddl_into_nmos_only(), pins=D_LOW)
    assert status == 0
    assert report["counts"] == {"D1": 0, "D2": 0, "D3": 0, "D4": 0}


@pytest.mark.parametrize("count, status", [(1, 0), (2, 1)])
def test_converter_allows_exactly_its_count(tmp_path, count, status):
    result, report = run(tmp_path, cases.converter(count), pins=D_LOW, converters=CONVERTER)
    assert result == status
    if count == 1:
        assert findings(report, "D1") == []
        assert any(note.startswith("D1 allowed: D reaches 1 VDDH PMOS gate") for note in notes(report))
    else:
        assert len(findings(report, "D1")) == 1
        assert "D reaches 2 VDDH PMOS gates" in findings(report, "D1")[0]
        assert "allows 1" in findings(report, "D1")[0]


@pytest.mark.parametrize("w, l, status", [
    (0.305, 0.13, 0), (0.306, 0.13, 1), (0.295, 0.13, 0), (0.294, 0.13, 1),
    (0.30, 0.135, 0), (0.30, 0.136, 1), (0.30, 0.125, 0), (0.30, 0.124, 1),
])
def test_converter_size_within_5_nm(tmp_path, w, l, status):
    result, report = run(tmp_path, cases.converter(1, w=w, l=l), pins=D_LOW, converters=CONVERTER)
    assert result == status
    assert len(findings(report, "D1")) == status
    if status:
        assert "allows D only at W/L 0.300/0.130 um" in findings(report, "D1")[0]


@pytest.mark.parametrize("restore, status", [(False, 1), (True, 0)])
def test_vddl_through_an_nmos_pass(tmp_path, restore, status):
    result, report = run(tmp_path, cases.nmos_pass(restore), pins=D_LOW)
    assert result == status
    assert len(findings(report, "D1")) == status


@pytest.mark.parametrize("first, second", [("D", "E"), ("E", "D")])
def test_lowest_level_over_two_passes(tmp_path, first, second):
    result, report = run(tmp_path, cases.two_passes(first, second), pins={"D": "VDDL", "E": "VDDH"})
    assert result == 1
    assert len(findings(report, "D1")) == 1
    assert "swings to VDDL" in findings(report, "D1")[0]


def test_two_vddh_passes_are_clean(tmp_path):
    result, report = run(tmp_path, cases.two_passes("D", "E"), pins={"D": "VDDH", "E": "VDDH"})
    assert result == 0


def test_pass_gated_by_vddl_caps_the_level(tmp_path):
    result, report = run(tmp_path, cases.vddl_gated_pass(), pins=D_LOW)
    assert result == 1
    assert "swings to VDDL" in findings(report, "D1")[0]


@pytest.mark.parametrize("left, right", [("VDD", "VDDL"), ("VDDL", "VDD")])
def test_source_side_takes_the_higher_supply(tmp_path, left, right):
    result, report = run(tmp_path, cases.pmos_between_supplies(left, right), pins=D_LOW)
    assert result == 1
    assert "swings to VDDL, source side VDDH" in findings(report, "D1")[0]
    result, report = run(tmp_path, cases.pmos_between_supplies(left, right), pins=D_HIGH)
    assert findings(report, "D1") == []


@pytest.mark.parametrize("first, second", [("VDD", "VDDL"), ("VDDL", "VDD")])
def test_pmos_path_to_the_higher_supply_restores(tmp_path, first, second):
    result, report = run(tmp_path, cases.two_pullups(first, second))
    assert findings(report, "D1") == []
    assert len(findings(report, "D2")) == 1
    assert "has its source on VDDL in an NWell tied to VDDH" in findings(report, "D2")[0]


def test_pmos_gate_of_unknown_level(tmp_path):
    result, report = run(tmp_path, cases.pulled_down_only(), pins=D_HIGH)
    assert result == 1
    assert len(findings(report, "D1")) == 1
    assert "has no known high level" in findings(report, "D1")[0]


def test_pmos_gate_tied_low(tmp_path):
    result, report = run(tmp_path, cases.tied_low())
    assert result == 0
    assert findings(report, "D1") == []


def test_vddl_island_inverter_into_vddh_inverter(tmp_path):
    result, report = run(tmp_path, cases.vddl_driver())
    assert result == 1
    assert len(findings(report, "D1")) == 1
    assert findings(report, "D2") == findings(report, "D4") == []


@pytest.mark.parametrize("shared, status", [(True, 1), (False, 0)])
def test_two_supplies_in_one_well_and_in_two(tmp_path, shared, status):
    result, report = run(tmp_path, cases.well_supplies(shared), pins=D_HIGH)
    assert result == status
    assert len(findings(report, "D2")) == status


def test_island_tied_to_the_rail(tmp_path):
    result, report = run(tmp_path, cases.well_supplies(False, tie="VDD"), pins=D_HIGH)
    assert result == 1
    assert findings(report, "D2")[0].endswith("has its source on VDDL in an NWell tied to VDDH")


def test_untied_island(tmp_path):
    result, report = run(tmp_path, cases.well_supplies(False, tie=None), pins=D_HIGH)
    assert result == 1
    assert "holds 1 PMOS on VDDL and is tied to no supply" in findings(report, "D2")[0]


@pytest.mark.parametrize("options, status", [
    (dict(top=3.56), 1), (dict(top=3.555), 0), (dict(bottom=0.22), 1), (dict(bottom=0.225), 0),
])
def test_vddl_strap_and_the_rail_bands(tmp_path, options, status):
    result, report = run(tmp_path, cases.vddl_strap(**options))
    assert result == status
    if status:
        band = "y 3.56 to 4.00 um" if "top" in options else "y -0.22 to 0.22 um"
        assert any(band in message for message in findings(report, "D3"))
        assert any(message.startswith("supply short") for message in findings(report, "D3"))
    else:
        assert findings(report, "D3") == []


def test_vddl_label_on_the_rail_is_a_finding_not_a_failure(tmp_path):
    result, report = run(tmp_path, cases.vddl_label_on_rail())
    assert result == 1
    assert "supply short: one net carries VDD and VDDL" in findings(report, "D3")
    assert report["errors"] == []


@pytest.mark.parametrize("order", [("VDD", "VDDL"), ("VDDL", "VDD")])
def test_shorted_rail_stays_on_the_rail_domain(tmp_path, order):
    result, report = run(tmp_path, cases.rail_short_and_inverter(order), pins=D_LOW)
    assert result == 1
    assert "supply short: one net carries VDD and VDDL" in findings(report, "D3")
    assert len(findings(report, "D1")) == 1
    assert "swings to VDDL, source side VDDH" in findings(report, "D1")[0]


def test_rail_band_in_the_frame_of_the_drawing_cell(tmp_path):
    gds = cases.nested(tmp_path / "nested.gds", cases.vddl_strap(top=3.56), [1, 3])
    result, report = check(tmp_path, gds)
    assert result == 1
    assert sum("in the frame of uc_domains_test" in message for message in findings(report, "D3")) == 4


@pytest.mark.parametrize("bottom, status, distance", [(3.39, 0, "1.800"), (3.385, 1, "1.795")])
def test_island_spacing_to_the_vddh_well(tmp_path, bottom, status, distance):
    result, report = run(tmp_path, cases.island_cell(bottom))
    assert result == status
    text = f"{distance} um to the VDDH NWell of"
    if status:
        assert len(findings(report, "D4")) == 1
        assert text in findings(report, "D4")[0]
    else:
        assert any(text in note for note in notes(report))


def test_island_nearest_a_kit_neighbour(tmp_path):
    # the corner of the island faces the NWell corner of a kit neighbour along a 3-4-5 diagonal
    result, report = run(tmp_path, cases.island_cell(3.60, island=(1.675, 0.39, 2.675, 0.67)))
    assert result == 1
    spacing = [message for message in findings(report, "D4") if "closer than" in message]
    assert len(spacing) == 1
    assert "1.796 um to the VDDH NWell of sg13g2_" in spacing[0]
    assert any("from the left edge" in message for message in findings(report, "D4"))


def test_island_outside_the_window(tmp_path):
    result, report = run(tmp_path, cases.island_cell(3.39, island=(2.095, 0.39, 3.095, 1.59)))
    assert result == 1
    assert len(findings(report, "D4")) == 1
    assert "2.095 um from the left edge" in findings(report, "D4")[0]


def test_island_needs_the_kit(tmp_path):
    result, report = run(tmp_path, cases.island_cell(3.39), "--kit", str(tmp_path / "nokit.gds"))
    assert result == 2


@pytest.mark.parametrize("supply", [None, "VDDL", "VSS", "VDD"])
def test_signal_port_on_a_supply(tmp_path, supply):
    result, report = run(tmp_path, cases.port_on_supply(supply), pins={"D": "VDDH", "Q": "VDDH"})
    assert report["errors"] == []
    if supply is None:
        assert result == 0
        assert findings(report, "D3") == []
    else:
        assert result == 1
        assert f"signal port Q on the supply net {supply}" in findings(report, "D3")


def test_supply_label_is_no_signal_port(tmp_path):
    # the VDDL pin label itself sits on the VDDL net and must not count as a port on a supply
    result, report = run(tmp_path, cases.port_on_supply(None), pins={"D": "VDDH", "Q": "VDDH"})
    assert not any("signal port" in message for message in findings(report, "D3"))


DUAL_SUPPLY = [(cases.well_supplies(False), D_HIGH, 0), (cases.vddl_driver(), {}, 1)]


@pytest.mark.parametrize("case, pins, status", DUAL_SUPPLY)
def test_dual_supply_cell_without_a_boundary(tmp_path, case, pins, status):
    result, report = run(tmp_path, cases.without_boundary(case), pins=pins)
    assert result == status
    assert report["errors"] == []
    assert len(findings(report, "D1")) == status
    assert any(note.startswith("D4: island on VDDL") and "um to the VDDH NWell" in note for note in notes(report))
    assert any("window is not applied in uc_domains_test, which is not a row cell" in note for note in notes(report))


@pytest.mark.parametrize("case, pins, status", DUAL_SUPPLY)
def test_flattened_block_without_a_boundary(tmp_path, case, pins, status):
    gds = cases.flattened(tmp_path / "block.gds", cases.without_boundary(case))
    result, report = check(tmp_path, gds, ports=pins)
    assert result == status
    assert [cell["cell"] for cell in report["cells"]] == ["uc_domains_block"]
    assert len(findings(report, "D1")) == 2 * status
    assert sum(note.startswith("D4: island on VDDL") for note in notes(report)) == 2
    assert any("window is not applied in uc_domains_block" in note for note in notes(report))


def test_supply_net_names(tmp_path):
    gds = cases.relabel(cases.draw(tmp_path / "low.gds", cases.vddl_driver()), "VDDL", "VLOW")
    result, report = check(tmp_path, gds)
    assert result == 2
    assert "input port VLOW has no declared domain" in report["errors"][0]
    result, report = check(tmp_path, gds, "--supplies", "VDDH=VDD,VDDL=VLOW")
    assert result == 1
    assert report["supplies"] == [{"domain": "VDDH", "net": "VDD"}, {"domain": "VDDL", "net": "VLOW"}]
    assert len(findings(report, "D1")) == 1
    assert any(note.startswith("D4: island") for note in notes(report))


def test_missing_gds(tmp_path):
    assert domains.main([str(tmp_path / "none.gds"), *SUPPLIES]) == 2


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_unreadable_gds(tmp_path, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    assert domains.main([str(path), *SUPPLIES]) == 2


@pytest.mark.parametrize("supplies", [
    "VDDH,VDDQ", "VDDL,VDDH", "VDDH,,VDDL", "VDDH=,VDDL", "VDDH,VDDH", "VDDH,VDDL=VDD", "VDDH=VSS,VDDL", "",
])
def test_bad_supplies(tmp_path, supplies):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    assert domains.main([str(gds), "--supplies", supplies]) == 2


def test_missing_intent_file(tmp_path):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    assert domains.main([str(gds), *SUPPLIES, "--intent", str(tmp_path / "none.toml")]) == 2


@pytest.mark.parametrize("text", [
    "[cell.uc_domains_test\n",
    "[cell.uc_domains_test]\npins = {D = 1}\n",
    '[cell.uc_domains_test]\npins = {D = "VDDL"}\nconverter = [{pin = "D", count = 1, w = 0.3}]\n',
    '[cell.uc_domains_test]\npins = {D = "VDDL"}\nconverter = [{pin = "D", count = 0, w = 0.3, l = 0.13}]\n',
    '[cell.uc_domains_test]\npins = {D = "VDDL"}\nconverter = [{pin = "E", count = 1, w = 0.3, l = 0.13}]\n',
    '[cell.uc_domains_test]\npins = {D = "VDDL"}\nconverter = [{pin = "D", count = 1, w = -0.3, l = 0.13}]\n',
    "[port]\nD = \"VDDL\"\n",
    '[supplies]\nrail = "VDDL"\n[ports]\nD = "VDDL"\n',
])
def test_garbled_intent(tmp_path, text):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    intent = tmp_path / "intent.toml"
    intent.write_text(text)
    assert domains.main([str(gds), *SUPPLIES, "--intent", str(intent)]) == 2


def test_declared_domain_not_in_supplies(tmp_path):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    intent = write_intent(tmp_path / "intent.toml", D_LOW)
    assert domains.main([str(gds), "--supplies", "VDDH", "--intent", str(intent)]) == 2


def test_declared_port_without_label(tmp_path):
    result, report = run(tmp_path, cases.vddl_into_nmos_only(), pins={"D": "VDDL", "E": "VDDH"})
    assert result == 2
    assert "declared port E has no label" in report["errors"][0]


def test_declared_port_label_off_any_conductor(tmp_path):
    def build_case(sketch):
        cases.vddl_into_nmos_only()["build"](sketch)
        sketch.label(cases.METAL1_TEXT, "E", 11.0, 3.0)

    result, report = run(tmp_path, dict(build=build_case), pins={"D": "VDDL", "E": "VDDH"})
    assert result == 2
    assert "the label of declared port E at (11.000, 3.000) um is on no conductor" in report["errors"][0]


def test_undeclared_block_port_reaching_a_gate(tmp_path):
    name = "uc_domains_block"
    result, report = run(tmp_path, cases.vddl_into_vddh_inverter(), name=name, ports={"E": "VDDL"})
    assert result == 2
    assert "declared port E has no label" in report["errors"][0]
    result, report = run(tmp_path, cases.vddl_into_vddh_inverter(), name=name, ports={})
    assert result == 2
    assert "input port D has no declared domain and reaches a gate" in report["errors"][0]
    result, report = run(tmp_path, cases.vddl_into_vddh_inverter(), name=name, ports={"D": "VDDL"})
    assert result == 1
    assert len(findings(report, "D1")) == 1


def test_undeclared_port_reaching_no_gate(tmp_path):
    def build_case(sketch):
        sketch.port("D")
        sketch.mos("nmos", "VSS", "D", "VSS")

    result, report = run(tmp_path, dict(build=build_case), name="uc_domains_block", ports={})
    assert result == 0


def test_dropped_device(tmp_path):
    result, report = run(tmp_path, cases.lone_gate())
    assert result == 2
    assert "cannot extract: Expected two polygons on diff" in report["errors"][0]


def test_unknown_cell(tmp_path):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    assert domains.main([str(gds), *SUPPLIES, "--cell", "nocell"]) == 2


def test_reports(tmp_path):
    result, report = run(tmp_path, cases.converter(2), pins=D_LOW, converters=CONVERTER)
    assert result == 1
    text = (tmp_path / "report.txt").read_text().splitlines()
    assert text[-1] == "result: findings"
    assert "findings by rule: D1 1, D2 0, D3 0, D4 0" in text
    assert report["counts"]["D1"] == 1 and report["gating"] and report["status"] == 1
    markers = rdb.ReportDatabase("domains")
    markers.load(str(tmp_path / "report.lyrdb"))
    assert sorted(category.name() for category in markers.each_category()) == ["D1", "D2", "D3", "D4"]
    assert markers.num_items() == 1


def test_unwritable_report(tmp_path):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_into_nmos_only())
    (tmp_path / "file").write_text("")
    assert domains.main([str(gds), *SUPPLIES, "--report", str(tmp_path / "file" / "report")]) == 2


def test_command_line(tmp_path):
    gds = cases.draw(tmp_path / "case.gds", cases.vddl_driver())
    assert cli.main(["check", "domains", str(gds), *SUPPLIES]) == 1


def test_kit_findings_gate_beside_a_project_cell(tmp_path):
    # a made-up kit-named cell with a VDDL input on a VDDH inverter stands in for a kit cell with a finding
    kit_named = "sg13g2_made_up_case"
    gds = cases.beside_kit_cell(tmp_path / "mixed.gds", cases.vddl_into_nmos_only(), KIT_GDS, "sg13g2_inv_1")
    cases.draw(tmp_path / "kit_named.gds", cases.vddl_into_vddh_inverter(), name=kit_named)
    result, report = check(tmp_path, tmp_path / "kit_named.gds", pins=D_LOW, name=kit_named)
    assert result == 0
    assert not report["gating"]
    assert len(findings(report, "D1")) == 1
    result, report = check(tmp_path, gds, pins=D_LOW)
    assert result == 0
    assert report["gating"]
    result, report = run(tmp_path, cases.vddl_into_vddh_inverter(), pins=D_LOW)
    assert result == 1
    assert report["gating"]


def test_kit_library_never_exits_2(tmp_path):
    start = time.monotonic()
    result, report = check(tmp_path, KIT_GDS)
    elapsed = time.monotonic() - start
    print(f"kit library: {len(report['cells'])} cells in {elapsed:.1f} s, findings {report['counts']}")
    assert result == 0
    assert report["errors"] == []
    assert len(report["cells"]) == 84
    assert not report["gating"]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    # the same command as `make cells`, written to a folder of the test's own
    out = tmp_path_factory.mktemp("library")
    assert build.build_cells("core", str(out)) == 0
    return out / "gds"


@pytest.fixture(scope="module")
def canvases():
    return {name: build.draw(name) for name in ("uc_pgen2_x1", "uc_lcfff_x1")}


def test_built_library_is_clean(tmp_path, library):
    start = time.monotonic()
    result, report = check(tmp_path, library / "uccelldecks.gds")
    print(f"library: {time.monotonic() - start:.1f} s")
    assert result == 0, report
    assert sorted(cell["cell"] for cell in report["cells"]) == ["uc_lcfff_x1", "uc_lcsa_x1", "uc_pgen2_x1"]


@pytest.mark.parametrize("cut", [False, True])
def test_island_tie_cut(tmp_path, library, cut):
    gds = library / "uc_lcfff_x1.gds"
    if cut:
        assert mutations.cut_island_tie(gds, tmp_path / "cut.gds", "uc_lcfff_x1") > 0
        gds = tmp_path / "cut.gds"
    result, report = check(tmp_path, gds)
    assert result == int(cut)
    assert len(findings(report, "D2")) == int(cut)
    if cut:
        assert "is tied to no supply" in findings(report, "D2")[0]
    assert findings(report, "D4") == []


@pytest.mark.parametrize("shift, too_close", [(0.0, False), (0.005, True), (0.2, True)])
def test_untied_island_moved_toward_the_vddh_well(tmp_path, library, shift, too_close):
    mutations.cut_island_tie(library / "uc_lcfff_x1.gds", tmp_path / "cut.gds", "uc_lcfff_x1")
    assert mutations.move_island(tmp_path / "cut.gds", tmp_path / "moved.gds", "uc_lcfff_x1", shift) == 1
    result, report = check(tmp_path, tmp_path / "moved.gds")
    assert result == 1
    assert len(findings(report, "D2")) == 1
    assert len(findings(report, "D4")) == int(too_close)
    if too_close:
        assert findings(report, "D4")[0].startswith("untied NWell")
        assert f"{1.8 - shift:.3f} um to the VDDH NWell" in findings(report, "D4")[0]


@pytest.mark.parametrize("strapped", [False, True])
def test_vddl_strapped_to_inner_nets_and_a_port(tmp_path, library, canvases, strapped):
    gds = library / "uc_lcfff_x1.gds"
    if strapped:
        mutations.strap(gds, tmp_path / "strap.gds", canvases["uc_lcfff_x1"], ["VDDL", "db", "D", "qb"])
        gds = tmp_path / "strap.gds"
    result, report = check(tmp_path, gds)
    assert result == int(strapped)
    assert report["errors"] == []
    if strapped:
        assert "signal port D on the supply net VDDL" in findings(report, "D3")
        assert any("swings to VDDL, source side VDDH" in message or "VDDH PMOS gates" in message
                   for message in findings(report, "D1"))
    else:
        assert findings(report, "D1") == findings(report, "D3") == []


@pytest.mark.parametrize("cell, port, supply", [
    ("uc_lcfff_x1", "P", "VDDL"), ("uc_lcfff_x1", "Q", "VSS"), ("uc_pgen2_x1", "P", "VSS"),
])
def test_built_port_shorted_to_a_supply(tmp_path, library, canvases, cell, port, supply):
    mutations.strap(library / f"{cell}.gds", tmp_path / "short.gds", canvases[cell], [supply, port])
    result, report = check(tmp_path, tmp_path / "short.gds")
    assert result == 1
    assert report["errors"] == []
    assert f"signal port {port} on the supply net {supply}" in findings(report, "D3")


def test_lowest_level_ignores_caps_behind_a_net():
    # start 0 reaches 1 at level 3, and 2 only through the cap of 1 beyond 1
    edges = [(0, 1, 3), (1, 2, 1)]
    assert trace.lowest_levels(3, edges, 0)[1:] == [3, 1]


def test_lowest_level_takes_caps_on_a_loop():
    # 1, 2 and 3 form a loop, so a simple path to 2 can run through the cap of 1 on the far side
    edges = [(0, 1, 3), (1, 2, float("inf")), (2, 3, 1), (3, 1, float("inf")), (2, 4, float("inf"))]
    assert trace.lowest_levels(5, edges, 0)[1:] == [3, 1, 1, 1]
