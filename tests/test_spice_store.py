"""The store of finished ngspice runs: keys, reading a kept run, and failures"""

import math
import shutil

import pytest

from wachi import spice

NETLIST = """* two cells
.subckt used a b
R1 a b {r}
.ends
.subckt unused a b
R1 a b 1k
.ends
"""


def deck(netlist, resistance="1k"):
    return f"""* rc step
.include "{netlist}"
.param r={resistance}
V1 in 0 pwl(0 0 1n 1)
X1 in out used
C1 out 0 1p
.tran 10p 5n
.control
set wr_singlescale
run
wrdata rc.txt v(out)
.endc
.end
"""


def cells_and_folders(place, *names):
    """The two-cell netlist and an empty run folder for each name."""
    netlist = place / "cells.sp"
    netlist.write_text(NETLIST)
    folders = [place / name for name in names]
    for folder in folders:
        folder.mkdir()
    return netlist, folders


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "STORE", tmp_path / "store")
    monkeypatch.setattr(spice, "STORE_OFF", False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    return tmp_path


def test_second_run_reads_the_first(store):
    netlist, (first, second) = cells_and_folders(store, "first", "second")
    log = spice.run(deck(netlist), first, "rc")
    assert "run store" not in log
    again = spice.run(deck(netlist), second, "rc")
    assert "read from the run store" in again
    assert (second / "rc.txt").read_text() == (first / "rc.txt").read_text()
    data = spice.read_columns(second / "rc.txt", ["out"], 5e-9)
    # 1 kOhm and 1 pF after a 1 ns ramp to 1 V: 1 - (e - 1) e^-5 at 5 ns
    assert data["out"][-1] == pytest.approx(1 - (math.e - 1) * math.exp(-5), abs=1e-3)


def test_key_follows_what_is_simulated(store):
    netlist = store / "cells.sp"
    netlist.write_text(NETLIST)
    base = spice.run_key(deck(netlist), store)
    assert spice.run_key(deck(netlist), store) == base
    # A parameter of the instantiated cell changes the run
    assert spice.run_key(deck(netlist, "2k"), store) != base
    # Nor do comments, the title among them
    assert spice.run_key("* another title\n* a note\n" + deck(netlist).split("\n", 1)[1], store) == base
    # Nor does a cell that the deck does not instantiate
    netlist.write_text(NETLIST.replace("R1 a b 1k", "R1 a b 5k"))
    assert spice.run_key(deck(netlist), store) == base
    # The instantiated cell does, through the included file's content
    netlist.write_text(NETLIST.replace("R1 a b {r}", "R1 a b {2*r}"))
    assert spice.run_key(deck(netlist), store) != base


def test_key_reads_a_relative_include_in_the_run_folder(store):
    folder = store / "run"
    folder.mkdir()
    (folder / "cells.sp").write_text(NETLIST)
    base = spice.run_key(deck("cells.sp"), folder)
    (folder / "cells.sp").write_text(NETLIST.replace("{r}", "{3*r}"))
    assert spice.run_key(deck("cells.sp"), folder) != base


def test_missing_include_is_a_failure(store):
    folder = store / "run"
    folder.mkdir()
    with pytest.raises(spice.SimulationError):
        spice.run(deck(store / "nowhere.sp"), folder, "rc")


def test_failed_run_fails_again_from_the_store(store):
    netlist, folders = cells_and_folders(store, "first", "second")
    broken = deck(netlist).replace("X1 in out used", "X1 in out nosuchcell")
    for folder in folders:
        with pytest.raises(spice.SimulationError):
            spice.run(broken, folder, "rc")
    assert "read from the run store" in (store / "second" / "rc.log").read_text()


def test_entry_without_its_file_runs_again(store):
    netlist, (first, second) = cells_and_folders(store, "first", "second")
    spice.run(deck(netlist), first, "rc")
    for kept in (store / "store").glob("*/*/files/rc.txt"):
        kept.unlink()
    log = spice.run(deck(netlist), second, "rc")
    assert "run store" not in log
    assert (second / "rc.txt").read_text() == (first / "rc.txt").read_text()
    assert "read from the run store" in spice.run(deck(netlist), first, "rc")


def test_key_reads_the_spiceinit_that_ngspice_reads(store, monkeypatch):
    netlist, (folder, init) = cells_and_folders(store, "run", "init")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text("set num_threads=1\n")
    base = spice.run_key(deck(netlist), folder)
    (init / ".spiceinit").write_text("set num_threads=2\n")
    assert spice.run_key(deck(netlist), folder) != base
    (init / ".spiceinit").write_text("set num_threads=1\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    assert spice.run_key(deck(netlist), folder) != base
