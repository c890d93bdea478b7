import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings_table  # noqa: E402
import wire_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows():
    return wire_table.spec_rows(CASES / "wire" / "pll.toml", CASES / "wire")


def cells(lines):
    return {line.split(" | ")[0].lstrip("| "): [cell.strip(" |") for cell in line.split(" | ")[2:]] for line in lines[2:]}


def test_worst_value_at_each_crossing():
    lines, missed = crossings_table.table(rows(), wire_table.read_values(CASES / "crossings" / "values.csv"))
    print("\n".join(lines))
    found = cells(lines)
    # delay has at most 5: 4.5 is the worst at ss_cold, 6.5 misses at ff_hot_low
    assert found["delay"] == ["4.5", "6.5 (missed)", "not run", "not run"]
    # range has at least 10: 9 misses at ff_passive_high
    assert found["range"] == ["14", "not run", "not run", "9 (missed)"]
    assert "spur" not in found
    assert missed == ["delay at ff_hot_low", "range at ff_passive_high"]


def test_worst_does_not_hang_on_the_order_of_the_values():
    row = {"name": "delay", "max": 5.0}
    assert wire_table.worst(row, [6.5, 1.0]) == 6.5
    assert wire_table.worst(row, [1.0, 6.5]) == 6.5


def test_no_crossing_figure_fails():
    values = wire_table.read_values(CASES / "crossings" / "values.csv")
    with pytest.raises(ValueError):
        crossings_table.table(rows(), {"spur": values["spur"]})


def test_garbled_and_missing_values_fail():
    with pytest.raises(ValueError):
        wire_table.read_values(CASES / "crossings" / "garbled.csv")
    with pytest.raises(FileNotFoundError):
        wire_table.read_values(CASES / "crossings" / "absent.csv")
