import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"
FIN_UM2 = 0.027 * 0.054


def rows():
    subcircuits = area.read_netlists([CASES / "small.sp"])
    return area.block_table(subcircuits, "top", ["leaf", "top", "extra"])


def test_rows_by_hand():
    table = rows()
    assert [name for name, _ in table] == ["leaf", "leaf", "top (top-level devices)", "extra (outside the top subcircuit)"]
    first, second, own, extra = (tally for _, tally in table)

    # X1: 3 and 6 fins, 20 fF at 2 fF/um^2
    assert first.fins == 9
    assert first.device_um2 == pytest.approx(9 * FIN_UM2)
    assert first.capacitor_um2 == pytest.approx(10.0)

    # X2 on its defaults: 1 and 2 fins, 1 fF
    assert second.fins == 3
    assert second.capacitor_um2 == pytest.approx(0.5)

    # 50 kOhm is 50 squares of 0.1 um at a 0.2 um pitch, and 10 pF
    assert own.devices == 0
    assert own.resistor_um2 == pytest.approx(1.0)
    assert own.capacitor_um2 == pytest.approx(5000.0)
    assert extra.resistor_um2 == pytest.approx(40.0)


def test_total_and_wire_loads():
    lines, total = area.markdown(rows())
    assert total.devices == 4
    assert total.wire_loads == 2
    assert total.total_um2 == pytest.approx(5051.5 + 12 * FIN_UM2)
    assert lines[-1].startswith("| total | 4 | 12 |")


def test_suffixes():
    assert area.evaluate("{4e-9/80.6f*rscale}", area.GLOBALS, "here") == pytest.approx(4e-9 / 80.6e-15)
    assert area.evaluate("2Meg", {}, "here") == pytest.approx(2e6)
    assert area.evaluate("3m", {}, "here") == pytest.approx(3e-3)
    assert area.evaluate("{wire*2}", {}, "here") is None


def test_garbled_line_fails():
    subcircuits = area.read_netlists([CASES / "garbled.sp"])
    with pytest.raises(area.NetlistError, match="garbled.sp:14"):
        area.block_table(subcircuits, "top", ["top"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        area.read_netlists([tmp_path / "none.sp"])


def test_unknown_subcircuit_and_parameter_fail(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text(".subckt top a b\nX1 a b absent\n.ends\n")
    with pytest.raises(area.NetlistError, match="absent is not defined"):
        area.block_table(area.read_netlists([netlist]), "top", [])
    netlist.write_text(".subckt top a b\nC1 a b {load}\n.ends\n")
    with pytest.raises(area.NetlistError, match="unknown parameter"):
        area.block_table(area.read_netlists([netlist]), "top", [])


def test_command_fails_on_garbled_input():
    with pytest.raises(area.NetlistError):
        area.main([str(CASES / "garbled.sp"), "--top", "top"])
