import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wire_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wire"


def rows():
    return wire_table.spec_rows(CASES / "pll.toml", CASES)


def test_rows_of_the_included_file_come_first():
    assert [row["name"] for row in rows()] == ["delay", "range", "gain", "spur"]


def test_margins_at_both_corners():
    lines, lacking = wire_table.table(rows(), wire_table.read_values(CASES / "values.csv"))
    by_name = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines[2:]}
    # delay: worst 2.0 at ss (margin 3), 3.5 at ss_wire2x (margin 1.5)
    assert by_name["delay"][2:7] == ["2", "3", "3.5", "1.5", "1.5 |"]
    # range: a lower limit, so the margin is the value less the limit
    assert by_name["range"][2:7] == ["14", "4", "12", "2", "2 |"]
    assert lacking == ["spur"]


def test_a_two_sided_row_takes_the_nearer_limit():
    row = rows()[2]
    assert wire_table.margin(row, 1.2) == pytest.approx(0.1)
    assert wire_table.margin(row, 0.75) == pytest.approx(0.05)
    assert wire_table.worst(row, [1.2, 0.9]) == 1.2
    assert wire_table.worst(row, [0.9, 1.2]) == 1.2


def test_worst_of_an_upper_limit_in_either_order():
    row = rows()[0]
    assert wire_table.worst(row, [1.0, 2.0]) == 2.0
    assert wire_table.worst(row, [2.0, 1.0]) == 2.0


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_table.read_values(tmp_path / "values.csv")


def test_a_garbled_file_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where\ndelay,ss\n")
    with pytest.raises(ValueError):
        wire_table.read_values(garbled)
    garbled.write_text("row,where,value\ndelay,ss,fast\n")
    with pytest.raises(ValueError):
        wire_table.read_values(garbled)
