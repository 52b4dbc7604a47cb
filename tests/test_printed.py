"""Printed figures read by exact name"""

import pytest

from printed import figures


def test_per_mode_line_is_not_the_worst_one():
    printed = figures("judging N=4\nn4_error_lsb = 0.9000\nerror_lsb = 0.2000\nspur 470 MHz = x\n")
    assert printed == {"n4_error_lsb": 0.9, "error_lsb": 0.2}


def test_name_printed_twice_is_refused():
    with pytest.raises(AssertionError, match="twice"):
        figures("error_lsb = 0.1\nerror_lsb = 0.2\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        figures("error_lsb = nan-ish\n")
