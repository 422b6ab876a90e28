import json
import os
from pathlib import Path

import pytest

from uccelldecks.tech import AREAS, FLIPPED_NWELL_BOTTOM, ISLAND_EDGE, ISLAND_WINDOW, RULES

KIT_TABLE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def differences(table_path, values, scale):
    table = json.loads(Path(table_path).read_text())["drc_rules"]
    found = []
    for name, value in values.items():
        if name not in table:
            found.append(f"{name} is not in the kit's table")
        elif round(table[name] * scale) != value:
            found.append(f"{name} is {value}, the kit's table gives {table[name]}")
    return found


def write_table(path, rules):
    path.write_text(json.dumps({"drc_rules": rules}))
    return path


def test_rules_follow_kit():
    assert differences(KIT_TABLE, RULES, 1000) == []


def test_areas_follow_kit():
    assert differences(KIT_TABLE, AREAS, 1e6) == []


def test_row_template():
    assert ISLAND_WINDOW == (390, 1590)
    assert ISLAND_EDGE == 2100
    assert FLIPPED_NWELL_BOTTOM == 3390


@pytest.mark.parametrize("offset", [-5, 5])
def test_value_off_by_5_nm(tmp_path, offset):
    table = write_table(tmp_path / "table.json", {"M1_b": 0.18})
    assert differences(table, {"M1_b": 180}, 1000) == []
    assert differences(table, {"M1_b": 180 + offset}, 1000) == [f"M1_b is {180 + offset}, the kit's table gives 0.18"]


def test_name_not_in_kit(tmp_path):
    table = write_table(tmp_path / "table.json", {"M1_a": 0.16})
    assert differences(table, {"M1_b": 180}, 1000) == ["M1_b is not in the kit's table"]


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        differences(tmp_path / "none.json", RULES, 1000)


@pytest.mark.parametrize("text, error", [
    ('{"drc_rules": {"M1_b": 0.1', json.JSONDecodeError),
    ('{"rules": {"M1_b": 0.18}}', KeyError),
])
def test_garbled_table(tmp_path, text, error):
    path = tmp_path / "table.json"
    path.write_text(text)
    with pytest.raises(error):
        differences(path, RULES, 1000)
