"""Slot-end settling measurement"""

import pytest

import synthetic
from elk_loom import patterns, settle

SEQUENCE = patterns.sequence("settle")


def levels(fs, **kwargs):
    rec = synthetic.record(4, fs, SEQUENCE, frames=12, **kwargs)
    return settle.slot_levels(rec, 4, fs, SEQUENCE)


def test_every_path_changes_code_every_frame():
    for path in range(4):
        played = [SEQUENCE[(4 * f + path) % len(SEQUENCE)] for f in range(4)]
        assert all(a != b for a, b in zip(played, played[1:]))


def test_settled_output_reads_zero():
    slow = levels(1880.0 / 4)
    fast = levels(1880.0, tau=5e-12)
    assert max(settle.settle_error(fast, slow).values()) < 0.01


@pytest.mark.parametrize("tau_ps, low, high", [(150, 1.0, 4.0), (80, 0.05, 0.3)])
def test_slow_output_is_caught(tau_ps, low, high):
    print(f"output pole of {tau_ps} ps")
    slow = levels(1880.0 / 4, tau=tau_ps * 1e-12)
    fast = levels(1880.0, tau=tau_ps * 1e-12)
    worst = max(settle.settle_error(fast, slow).values())
    assert low < worst < high


@pytest.mark.parametrize("path", [0, 3])
def test_worst_path_is_reported(path):
    slow = levels(1880.0 / 4)
    fast = levels(1880.0, slot_error=(path, 0.7))
    worst = settle.settle_error(fast, slow)
    assert worst[path] == pytest.approx(0.7, abs=0.02)
    assert max(worst, key=worst.get) == path


def test_missing_static_level_fails():
    fast = levels(1880.0)
    slow = [entry for entry in levels(1880.0 / 4) if entry[0] != 2]
    with pytest.raises(ValueError):
        settle.settle_error(fast, slow)
