import re
from pathlib import Path

import pytest

from uccelldecks.layout import access

ROOT = Path(__file__).resolve().parents[1]
DONE = "access complete\nroute complete\n"


def violations(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_judge_clean_route():
    assert access.judge("access complete\n" + violations(3, 1, 0) + "route complete\n", "") == []


def test_judge_one_violation_left():
    assert access.judge("access complete\n" + violations(0, 1) + "route complete\n", "") == \
        ["1 routing violations remain"]


def test_judge_last_count_decides_in_either_order():
    assert access.judge(DONE + violations(1, 0), "") == []
    assert access.judge(DONE + violations(0, 1), "") != []


def test_judge_report_with_markers_fails():
    assert access.judge(DONE + violations(0), "violation type: Short\n") != []


def test_judge_no_access_point():
    log = "[ERROR DRT-0073] No access point for g0/CLK (uc_pgen2_x1).\nError: access.tcl, 21 DRT-0073\n"
    assert access.judge(log, "") == ["pin access did not complete",
                                     "[ERROR DRT-0073] No access point for g0/CLK (uc_pgen2_x1).",
                                     "detailed routing did not complete"]


def test_judge_no_count_fails():
    assert access.judge(DONE, "") == ["the router printed no violation count"]


def test_judge_empty_log_fails():
    assert access.judge("", "") == ["pin access did not complete", "detailed routing did not complete"]


def test_macros_reads_signal_pins():
    cells = access.macros([ROOT / "lef" / "uc_pgen2_x1.lef"])
    assert cells == {"uc_pgen2_x1": (8.16, {"P": "OUTPUT", "CLK": "INPUT"})}


def test_macros_garbled_lef_fails(tmp_path):
    path = tmp_path / "broken.lef"
    path.write_text("MACRO uc_broken\n  CLASS CORE ;\nEND uc_broken\n")
    with pytest.raises(access.AccessError, match="no SIZE or no PIN"):
        access.macros([path])


def test_macros_missing_file_fails(tmp_path):
    with pytest.raises(access.AccessError, match="cannot read"):
        access.macros([tmp_path / "absent.lef"])


def test_design_places_each_flip_beside_its_ends():
    text, places, (width, height) = access.design({"uc_cell": (1.92, {"A": "INPUT", "Y": "OUTPUT"})})
    assert [place for place in places if place[0].startswith("uc_cell_") and "_end" not in place[0]] == [
        ("uc_cell_R0", 0.0, 0.0, "R0"), ("uc_cell_MY", 1.92 + 2 * 1.44, 0.0, "MY"),
        ("uc_cell_MX", 0.0, 3.78, "MX"), ("uc_cell_R180", 1.92 + 2 * 1.44, 3.78, "R180")]
    assert "  sg13g2_inv_1 uc_cell_R0_A_end (.Y(uc_cell_R0_A), .A(uc_cell_R0_A_end_other));" in text
    assert "  sg13g2_inv_1 uc_cell_R0_Y_end (.A(uc_cell_R0_Y), .Y(uc_cell_R0_Y_end_other));" in text
    assert width >= 2 * (1.92 + 2 * 1.44) and height == 2 * 3.78


def test_probe_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(access.AccessError, match="openroad is not on the path"):
        access.probe([ROOT / "lef" / "uc_pgen2_x1.lef"], "rail", tmp_path)


def fenced(text):
    pin = re.search(r"  PIN CLK\n.*?  END CLK\n", text, re.S).group(0)
    metal2 = re.search(r"      LAYER Metal2 ;\n(?:        RECT .*\n)+", pin).group(0)
    text = text.replace(pin, pin.replace(metal2, ""))
    return text.replace("  OBS\n", "  OBS\n" + metal2.replace("        RECT", "      RECT").replace("      LAYER", "    LAYER"))


# uc_pgen2_x1's CLK stub is fenced by clkd's Metal2 track, so with its own Metal2 left out of the pin a router
# found no access point (review of the dense pulse generator, finding G1)
def test_probe_fails_on_a_pin_without_its_metal2(tmp_path):
    path = tmp_path / "uc_pgen2_x1.lef"
    path.write_text(fenced((ROOT / "lef" / "uc_pgen2_x1.lef").read_text()))
    problems = access.probe([path], "rail", tmp_path)
    assert "[ERROR DRT-0073] No access point for uc_pgen2_x1_R0/CLK (uc_pgen2_x1)." in problems
