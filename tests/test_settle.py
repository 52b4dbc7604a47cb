"""Slot-end settling measurement"""

import pytest

import synthetic
from elk_loom import patterns, settle
from printed import figures

SEQUENCE = patterns.sequence("settle")
STEPS = [63, 32, 63, 32, 32, 63, 32, 63]


def levels(sequence=SEQUENCE, **kwargs):
    rec = synthetic.record(4, 1880.0, sequence, frames=12, **kwargs)
    return settle.slot_levels(rec, 4, 1880.0, sequence)


def static(tmp_path, sequence=SEQUENCE, rows=None, **kwargs):
    target = tmp_path / "settle_static.dat"
    synthetic.write_static(rows or synthetic.static_levels(sequence, **kwargs), target)
    return settle.read_static(target)


def test_every_path_changes_code_every_frame():
    for path in range(4):
        played = [SEQUENCE[(4 * f + path) % len(SEQUENCE)] for f in range(4)]
        assert all(a != b for a, b in zip(played, played[1:]))


def test_settled_output_reads_zero(tmp_path):
    worst = settle.settle_error(levels(tau=5e-12), static(tmp_path), SEQUENCE)
    assert max(worst.values()) < 0.01


@pytest.mark.parametrize("tau_ps, low, high", [(150, 1.0, 4.0), (80, 0.05, 0.3)])
def test_slow_output_is_caught(tmp_path, tau_ps, low, high):
    print(f"output pole of {tau_ps} ps")
    worst = max(settle.settle_error(levels(tau=tau_ps * 1e-12), static(tmp_path), SEQUENCE).values())
    assert low < worst < high


def test_mid_scale_steps_take_the_lsb_from_the_slope(tmp_path):
    print("each path steps between 32 and 63, held levels at those codes only, 0.5 LSB on path 1")
    held = static(tmp_path, STEPS)
    assert set(held) == {(path, code) for path in range(4) for code in (32, 63)}
    worst = settle.settle_error(levels(STEPS, slot_error=(1, 0.5)), held, STEPS)
    assert worst[1] == pytest.approx(0.5, abs=0.02)
    assert worst[0] < 0.01


def test_lsb_comes_from_the_end_codes_when_held():
    held = {(0, 0): -0.1, (0, 31): 0.01, (0, 63): 0.1}
    assert settle.path_lsb(held, 0) == pytest.approx(0.2 / 63)


@pytest.mark.parametrize("path", [0, 3])
def test_worst_path_is_reported(tmp_path, path):
    worst = settle.settle_error(levels(slot_error=(path, 0.7)), static(tmp_path), SEQUENCE)
    assert worst[path] == pytest.approx(0.7, abs=0.02)
    assert max(worst, key=worst.get) == path


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_main_prints_the_worst_path(tmp_path, capsys, order):
    print(f"0.3 and 0.7 LSB on paths 1 and 2 in the order {order}")
    rec = synthetic.record(4, 1880.0, SEQUENCE, frames=12, slot_error={1: order[0], 2: order[1]})
    synthetic.write(rec, tmp_path / "settle_fast.dat")
    static(tmp_path)
    settle.main(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["error_lsb"] == pytest.approx(0.7, abs=0.02)
    assert printed["path1_error_lsb"] == pytest.approx(order[0], abs=0.02)
    assert printed["path2_error_lsb"] == pytest.approx(order[1], abs=0.02)


def test_pass_line_held_low_fails():
    print("pass line of path 2 held low at full rate, N=4")
    with pytest.raises(ValueError, match="path 2"):
        levels(dead_path=2)


def test_missing_static_row_fails(tmp_path):
    rows = [row for row in synthetic.static_levels(SEQUENCE) if row[:2] != (2, 63)]
    with pytest.raises(ValueError, match="path 2 at code 63"):
        settle.settle_error(levels(), static(tmp_path, rows=rows), SEQUENCE)


def test_pattern_without_its_codes_fails(tmp_path):
    print("the record plays code 63 alone on every path")
    steady = [63] * 8
    with pytest.raises(ValueError, match="plays no code"):
        settle.settle_error(levels(steady), static(tmp_path), SEQUENCE)


@pytest.mark.parametrize("damage", ["missing", "column", "nan", "twice", "path", "fields"])
def test_garbled_static_file_fails(tmp_path, damage):
    target = tmp_path / "settle_static.dat"
    synthetic.write_static(synthetic.static_levels(SEQUENCE), target)
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "column":
        target.write_text("\n".join([lines[0].replace("level", "value")] + lines[1:]))
    elif damage == "nan":
        target.write_text("\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0] + " nan"] + lines[3:]))
    elif damage == "twice":
        target.write_text("\n".join(lines + [lines[1]]))
    elif damage == "path":
        target.write_text("\n".join(lines + ["4 1.2 0 0.1"]))
    else:
        target.write_text("\n".join(lines + ["1 1.2 0"]))
    with pytest.raises((ValueError, OSError)):
        settle.read_static(target)
