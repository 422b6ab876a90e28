import os
from pathlib import Path

import pytest

from cases import island_layouts as cases
from uccelldecks import island

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
WIDTH = 20 * cases.SITE
LOW_WELL = [(-0.24, 3.60, WIDTH + 0.24, 4.17)]


def check(path):
    layout = island.read_gds(str(path))
    return island.check_cell(layout, layout.cell(cases.NAME))


def check_array(path):
    array, top = island.array_layout(island.read_gds(str(path)), cases.NAME, island.read_gds(str(KIT)))
    return island.check_cell(array, top)


def test_island_at_the_limit_is_clean(tmp_path, capsys):
    path = cases.write(tmp_path / "limit.gds")
    result = check(path)
    assert [item.distance for item in result.islands] == [pytest.approx(1.800)]
    assert result.findings == 0
    assert island.main([str(path)]) == 0
    assert "1.800 um to the VDDH NWell of uc_island_test" in capsys.readouterr().out


def test_island_just_closer_is_a_finding(tmp_path, capsys):
    path = cases.write(tmp_path / "close.gds", wells=[(-0.24, 3.385, WIDTH + 0.24, 4.17)])
    result = check(path)
    assert result.islands[0].distance == pytest.approx(1.795)
    assert result.islands[0].too_close
    assert result.islands[0].window == []
    assert island.main([str(path)]) == 1
    assert "NW.b1 finding" in capsys.readouterr().out


@pytest.mark.parametrize("above, beside", [(1.795, 1.850), (1.850, 1.795)])
def test_least_distance_over_two_wells(tmp_path, above, beside):
    x0, y0, x1, y1 = cases.ISLAND
    wells = [(x0 - 0.5, y1 + above, x1 + 0.5, 4.17), (x1 + beside, y0, x1 + beside + 1.0, 4.17)]
    result = check(cases.write(tmp_path / "wells.gds", wells=wells))
    assert result.islands[0].distance == pytest.approx(1.795)
    assert result.islands[0].too_close


@pytest.mark.parametrize("first, second", [(1.795, 1.850), (1.850, 1.795)])
def test_least_distance_over_two_islands(tmp_path, capsys, first, second):
    islands = [(2.40, 0.39, 3.40, 1.59), (6.00, 0.39, 7.00, 1.59)]
    wells = [(1.90, 1.59 + first, 3.90, 4.17), (5.50, 1.59 + second, 7.50, 4.17)]
    path = cases.write(tmp_path / "islands.gds", islands=islands, wells=wells)
    result = check(path)
    assert [item.distance for item in result.islands] == [pytest.approx(first), pytest.approx(second)]
    assert [item.too_close for item in result.islands] == [first < 1.8, second < 1.8]
    assert result.least_distance == pytest.approx(1.795)
    assert island.main([str(path)]) == 1
    assert "islands 2, least distance 1.795 um, findings 1" in capsys.readouterr().out


@pytest.mark.parametrize("x0, too_close, distance", [(1.68, False, 1.800), (1.675, True, 1.796)])
def test_island_beside_kit_neighbours(tmp_path, x0, too_close, distance):
    # the island's corner faces the neighbour's NWell corner at (0.24, 1.75) along a 3-4-5 diagonal
    path = cases.write(tmp_path / "beside.gds", islands=[(x0, 0.39, x0 + 1.0, 0.67)], wells=LOW_WELL)
    result = check_array(path)
    kit = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
    beside = [item for item in result.islands if any(name in item.nearest_cells for name in kit)]
    assert len(beside) == len(result.islands) == 12
    assert {item.nearest.x < item.box.left for item in beside} == {True, False}
    assert {round(item.distance, 3) for item in beside} == {distance}
    assert {item.too_close for item in beside} == {too_close}


@pytest.mark.parametrize("top, too_close, distance", [(1.59, False, 1.800), (1.595, True, 1.795)])
def test_island_under_kit_cell_in_flipped_row(tmp_path, top, too_close, distance):
    path = cases.write(tmp_path / "under.gds", islands=[(2.40, 0.39, 3.40, top)], wells=LOW_WELL)
    result = check_array(path)
    under = [item for item in result.islands if "sg13g2_fill" in item.nearest_cells]
    assert len(under) == 4
    assert {round(item.distance, 3) for item in under} == {distance}
    assert {item.too_close for item in under} == {too_close}


def test_island_at_window_corner_is_clean_in_every_flip(tmp_path):
    path = cases.write(tmp_path / "corner.gds", islands=[(2.10, 0.39, 3.10, 1.59)], wells=LOW_WELL)
    out = tmp_path / "array.gds"
    top = island.build_array(str(path), cases.NAME, str(KIT), str(out))
    assert island.main([str(out), "--cell", top]) == 0
    assert island.main([str(path), "--array", "--kit", str(KIT)]) == 0


@pytest.mark.parametrize("box, finding", [
    ((2.10, 0.39, 3.10, 1.59), None),
    ((2.095, 0.39, 3.10, 1.59), "2.095 um from the left edge"),
    ((WIDTH - 3.10, 0.39, WIDTH - 2.10, 1.59), None),
    ((WIDTH - 3.10, 0.39, WIDTH - 2.095, 1.59), "2.095 um from the right edge"),
    ((2.40, 0.385, 3.40, 1.59), "bottom at 0.385 um"),
    ((2.40, 0.39, 3.40, 1.595), "top at 1.595 um"),
])
def test_island_window(tmp_path, box, finding):
    result = check(cases.write(tmp_path / "window.gds", islands=[box], wells=LOW_WELL))
    assert not result.islands[0].too_close
    if finding is None:
        assert result.islands[0].window == []
    else:
        assert len(result.islands[0].window) == 1
        assert result.islands[0].window[0].startswith(finding)
        assert result.islands[0].window[0].endswith("in the frame of uc_island_test")


def test_supply_short_is_a_finding(tmp_path, capsys):
    path = cases.write(tmp_path / "short.gds", short=True)
    assert island.main([str(path)]) == 1
    assert "supply short finding" in capsys.readouterr().out


def test_kit_cells_have_no_island(capsys):
    assert island.main([str(KIT), "--cell", "sg13g2_inv_1", "sg13g2_dfrbp_1"]) == 0
    assert capsys.readouterr().out.count("no VDDL island") == 2


def test_report(tmp_path):
    path = cases.write(tmp_path / "close.gds", wells=[(-0.24, 3.385, WIDTH + 0.24, 4.17)])
    report = tmp_path / "island.txt"
    assert island.main([str(path), "--report", str(report)]) == 1
    lines = report.read_text().splitlines()
    assert "NW.b1 finding" in lines[1]
    assert lines[-1] == "result: findings"


def test_missing_gds(tmp_path):
    assert island.main([str(tmp_path / "none.gds")]) == 2


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_unreadable_gds(tmp_path, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    assert island.main([str(path)]) == 2


def test_truncated_gds(tmp_path):
    path = cases.write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:700])
    assert island.main([str(cut)]) == 2


def test_unknown_cell(tmp_path):
    path = cases.write(tmp_path / "cell.gds")
    assert island.main([str(path), "--cell", "nocell"]) == 2


def test_island_without_vddl_label(tmp_path, capsys):
    path = cases.write(tmp_path / "unlabelled.gds", vddl_label=False)
    assert island.main([str(path)]) == 2
    assert "no VDDL label" in capsys.readouterr().err


def test_array_needs_a_kit(tmp_path):
    path = cases.write(tmp_path / "cell.gds")
    assert island.main([str(path), "--array"]) == 2
    assert island.main([str(path), "--array", "--kit", str(tmp_path / "nokit.gds")]) == 2
    assert island.main([str(path), "--array", "--kit", str(path)]) == 2
