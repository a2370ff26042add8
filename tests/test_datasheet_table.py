# =============================================================================
# test_datasheet_table.py  Characteristics tables of the datasheet
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_table.py"
SPEC = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current | at most 80 | 57.16 | uA | typ | 57.16 | 57.16 | met on the schematic |
"""


def test_table_is_read(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet_table.read_table(path)
    assert rows == [{"Row": "Supply current", "Limit": "at most 80", "Worst": "57.16", "Unit": "uA",
                     "Where": "typ", "Least": "57.16", "Greatest": "57.16", "Status": "met on the schematic"}]


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", TABLE.replace("| uA |", "|")])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="missing"):
        datasheet_table.read_table(tmp_path / "table.md")


def test_unreadable_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsupply_current,typ,many,uA,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_typical_prefers_the_typ_corner():
    values = [("slow_cold", 3.0), ("typ", 2.0), ("fast_hot", 1.0)]
    assert datasheet_table.typical(values) == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_median_of_typ_samples(order):
    values = [("typ sample 1", 9.0), ("typ sample 2", 1.0), ("typ sample 3", 4.0), ("slow_cold sample 1", 99.0)]
    assert datasheet_table.typical(values[::order]) == 4.0


def test_typical_is_absent_without_typ():
    assert datasheet_table.typical([("slow_cold", 3.0)]) is None


def test_record_must_hold_a_commit(tmp_path):
    record = tmp_path / "run.txt"
    record.write_text("not a commit\n")
    with pytest.raises(datasheet_table.TableError, match="no commit"):
        datasheet_table.build(tmp_path, record)
