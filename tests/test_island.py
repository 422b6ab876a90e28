import json
import os
from pathlib import Path

import pytest

from cases import island_layouts as cases
from uccelldecks.decks import domains, island
from uccelldecks.decks.extract import extract
from uccelldecks.decks.intent import LIBRARY_INTENT, parse_supplies, read_intent

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
WIDTH = 20 * cases.SITE
LOW_WELL = [(-0.24, 3.60, WIDTH + 0.24, 4.17)]
SUPPLIES = parse_supplies("VDDH,VDDL", read_intent(LIBRARY_INTENT))


def measure(layout, cell):
    vddh = domains.net_wells(extract(layout, cell), SUPPLIES).vddh
    return island.measure_wells(layout, cell, vddh)


def alone(path):
    layout = island.read_gds(str(path))
    return measure(layout, layout.cell(cases.NAME))


def in_array(path):
    array, top = island.array_layout(island.read_gds(str(path)), cases.NAME, island.read_gds(str(KIT)))
    return measure(array, top)


def deck(tmp_path, path, *options):
    status = domains.main([str(path), "--supplies", "VDDH,VDDL", "--report", str(tmp_path / "report"), *options])
    return status, json.loads((tmp_path / "report.json").read_text())


def d4(report):
    return [finding["message"] for cell in report["cells"] for finding in cell["findings"] if finding["rule"] == "D4"]


def test_island_at_the_limit_is_clean(tmp_path):
    path = cases.write(tmp_path / "limit.gds")
    assert [item.distance for item in alone(path)] == [pytest.approx(1.800)]
    status, report = deck(tmp_path, path)
    assert status == 0
    assert any("1.800 um to the VDDH NWell of" in note for cell in report["cells"] for note in cell["notes"])


def test_island_just_closer_is_a_finding(tmp_path):
    path = cases.write(tmp_path / "close.gds", wells=[(-0.24, 3.385, WIDTH + 0.24, 4.17)])
    measured = alone(path)
    assert measured[0].distance == pytest.approx(1.795)
    assert measured[0].too_close
    status, report = deck(tmp_path, path)
    assert status == 1
    assert len(d4(report)) == 1 and "closer than 1.80 um" in d4(report)[0]


@pytest.mark.parametrize("above, beside", [(1.795, 1.850), (1.850, 1.795)])
def test_least_distance_over_two_wells(tmp_path, above, beside):
    x0, y0, x1, y1 = cases.ISLAND
    wells = [(x0 - 0.5, y1 + above, x1 + 0.5, 4.17), (x1 + beside, y0, x1 + beside + 1.0, 4.17)]
    measured = alone(cases.write(tmp_path / "wells.gds", wells=wells))
    assert measured[0].distance == pytest.approx(1.795)
    assert measured[0].too_close


@pytest.mark.parametrize("first, second", [(1.795, 1.850), (1.850, 1.795)])
def test_least_distance_over_two_islands(tmp_path, first, second):
    islands = [(2.40, 0.39, 3.40, 1.59), (6.00, 0.39, 7.00, 1.59)]
    wells = [(1.90, 1.59 + first, 3.90, 4.17), (5.50, 1.59 + second, 7.50, 4.17)]
    path = cases.write(tmp_path / "islands.gds", islands=islands, wells=wells)
    measured = alone(path)
    assert [item.distance for item in measured] == [pytest.approx(first), pytest.approx(second)]
    assert [item.too_close for item in measured] == [first < 1.8, second < 1.8]
    status, report = deck(tmp_path, path)
    assert status == 1
    assert len(d4(report)) == 1 and "1.795 um" in d4(report)[0]


@pytest.mark.parametrize("x0, too_close, distance", [(1.68, False, 1.800), (1.675, True, 1.796)])
def test_island_beside_kit_neighbours(tmp_path, x0, too_close, distance):
    # the island's corner faces the neighbour's NWell corner at (0.24, 1.75) along a 3-4-5 diagonal
    path = cases.write(tmp_path / "beside.gds", islands=[(x0, 0.39, x0 + 1.0, 0.67)], wells=LOW_WELL)
    measured = in_array(path)
    kit = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
    beside = [item for item in measured if any(name in item.cells for name in kit)]
    assert len(beside) == len(measured) == 12
    assert {item.nearest.x < item.box.left for item in beside} == {True, False}
    assert {round(item.distance, 3) for item in beside} == {distance}
    assert {item.too_close for item in beside} == {too_close}


@pytest.mark.parametrize("top, too_close, distance", [(1.59, False, 1.800), (1.595, True, 1.795)])
def test_island_under_kit_cell_in_flipped_row(tmp_path, top, too_close, distance):
    path = cases.write(tmp_path / "under.gds", islands=[(2.40, 0.39, 3.40, top)], wells=LOW_WELL)
    under = [item for item in in_array(path) if "sg13g2_fill" in item.cells]
    assert len(under) == 4
    assert {round(item.distance, 3) for item in under} == {distance}
    assert {item.too_close for item in under} == {too_close}


def test_island_at_window_corner_is_clean_in_every_flip(tmp_path):
    path = cases.write(tmp_path / "corner.gds", islands=[(2.10, 0.39, 3.10, 1.59)], wells=LOW_WELL)
    assert not any(item.too_close for item in in_array(path))
    status, report = deck(tmp_path, path)
    assert status == 0


@pytest.mark.parametrize("box, finding", [
    ((2.10, 0.39, 3.10, 1.59), None),
    ((2.095, 0.39, 3.10, 1.59), "2.095 um from the left edge"),
    ((WIDTH - 3.10, 0.39, WIDTH - 2.10, 1.59), None),
    ((WIDTH - 3.10, 0.39, WIDTH - 2.095, 1.59), "2.095 um from the right edge"),
    ((2.40, 0.385, 3.40, 1.59), "bottom at 0.385 um"),
    ((2.40, 0.39, 3.40, 1.595), "top at 1.595 um"),
])
def test_island_window(tmp_path, box, finding):
    layout = island.read_gds(str(cases.write(tmp_path / "window.gds", islands=[box], wells=LOW_WELL)))
    cell = layout.cell(cases.NAME)
    found, skipped = island.window_findings(layout, cell, alone(tmp_path / "window.gds")[0].polygon)
    assert skipped == []
    if finding is None:
        assert found == []
    else:
        assert len(found) == 1
        assert found[0].startswith(finding)
        assert found[0].endswith("in the frame of uc_island_test")


def test_supply_short_is_a_finding(tmp_path):
    status, report = deck(tmp_path, cases.write(tmp_path / "short.gds", short=True))
    assert status == 1
    assert any("supply short" in finding["message"] for cell in report["cells"] for finding in cell["findings"])


def test_kit_cells_have_no_other_well(tmp_path):
    layout = island.read_gds(str(KIT))
    for name in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        assert measure(layout, layout.cell(name)) == []


def test_island_without_vddl_label_is_an_untied_well(tmp_path):
    # with no VDDL label the island's tie reaches no supply, so it is measured as an untied well
    status, report = deck(tmp_path, cases.write(tmp_path / "unlabelled.gds", vddl_label=False))
    assert status == 0
    notes = [note for cell in report["cells"] for note in cell["notes"]]
    assert any(note.startswith("D4: untied NWell") and "1.800 um" in note for note in notes)


def test_array_needs_the_kit_cells(tmp_path):
    path = cases.write(tmp_path / "cell.gds")
    with pytest.raises(domains.DeckError):
        island.array_layout(island.read_gds(str(path)), cases.NAME, island.read_gds(str(path)))
    status, report = deck(tmp_path, path, "--kit", str(tmp_path / "nokit.gds"))
    assert status == 2


def test_truncated_gds(tmp_path):
    path = cases.write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:700])
    assert domains.main([str(cut), "--supplies", "VDDH,VDDL"]) == 2


@pytest.mark.parametrize("top, joins", [(1.59, False), (1.80, True)])
def test_island_joining_a_neighbour_well(tmp_path, top, joins):
    # an island at the cell's left edge reaching up into the band where the neighbours' NWell lies
    path = cases.write(tmp_path / "edge.gds", islands=[(0.0, 0.39, 1.0, top)], wells=LOW_WELL)
    status, report = deck(tmp_path, path)
    assert status == 1
    assert any("from the left edge" in message for message in d4(report))
    assert any("joins a VDDH NWell of its kit neighbours" in message for message in d4(report)) == joins
