"""Reset test log reading tests"""

from pathlib import Path

import pytest

from wachi.reset_log import count_unknown

CASES = Path(__file__).parent / "cases"
BITS = 43 + 16 * 16


def read(name):
    return (CASES / name).read_text()


def test_clean_log_has_no_unknown_bits():
    assert count_unknown(read("logic_reset_clean.log")) == (0, BITS)


def test_x_and_z_bits_are_counted():
    # band and its read-back unreset (6 + 6 bits) and one Z bit of dtc_code
    assert count_unknown(read("logic_reset_unknown.log")) == (13, BITS)


def test_upper_case_unknown_bits_are_counted():
    text = read("logic_reset_clean.log").replace("output locked 1 0", "output locked 1 X")
    assert count_unknown(text) == (1, BITS)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        count_unknown(read("logic_reset_garbled.log"))


def test_missing_port_fails():
    text = read("logic_reset_clean.log").replace("output chop 1 0\n", "")
    with pytest.raises(ValueError, match="chop"):
        count_unknown(text)


def test_missing_address_fails():
    text = read("logic_reset_clean.log").replace("read 15 16 0000000000000000\n", "")
    with pytest.raises(ValueError, match="read 15"):
        count_unknown(text)


def test_wrong_width_fails():
    text = read("logic_reset_clean.log").replace("output band 6 000000", "output band 6 00000")
    with pytest.raises(ValueError, match="band"):
        count_unknown(text)


def test_repeated_port_fails():
    text = read("logic_reset_clean.log").replace("output chop 1 0", "output chop 1 0\noutput chop 1 0")
    with pytest.raises(ValueError, match="twice"):
        count_unknown(text)


def test_unfinished_run_fails():
    text = read("logic_reset_clean.log").replace("reset test done", "")
    with pytest.raises(ValueError, match="did not finish"):
        count_unknown(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        count_unknown("")
