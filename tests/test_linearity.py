"""Endpoint INL and DNL"""

import numpy as np
import pytest

from elk_loom import linearity
from printed import figures


def test_straight_line_is_zero():
    inl, dnl, lsb = linearity.inl_dnl(0.9 + 0.002 * np.arange(64))
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(0.002)


@pytest.mark.parametrize("code", [1, 40])
def test_one_step_error(code):
    print(f"half an LSB extra at code {code}")
    levels = np.arange(64, dtype=float)
    levels[code:] += 0.5
    inl, dnl, _ = linearity.inl_dnl(levels)
    assert dnl == pytest.approx(0.5 - 0.5 / 63 * 1, abs=0.02)
    assert inl > 0.2


def test_bow_gives_inl_not_dnl():
    codes = np.arange(64)
    levels = codes + 0.8 * np.sin(np.pi * codes / 63)
    inl, dnl, _ = linearity.inl_dnl(levels)
    assert inl == pytest.approx(0.8, abs=0.01)
    assert dnl < 0.05


def test_inverted_output_reads_the_same():
    levels = np.arange(64, dtype=float)
    levels[20] += 0.3
    assert linearity.inl_dnl(levels)[:2] == pytest.approx(linearity.inl_dnl(-levels)[:2])


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_path_wins_in_both_orders(tmp_path, capsys, order):
    # Path 0 and path 3 carry unequal steps, so a min, a first or a last pick all fail.
    steps = (0.3, 0.5) if order == "low first" else (0.5, 0.3)
    print(f"steps of {steps[0]} and {steps[1]} LSB at code 30 on paths 0 and 3")
    for path in range(4):
        levels = np.arange(64) * 0.002
        if path in (0, 3):
            levels[30] += 0.002 * steps[path // 3]
        np.savetxt(tmp_path / f"linearity{path}.dat", np.column_stack([np.arange(64), levels]))
    linearity.main(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["inl_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["dnl_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["path0_inl_lsb"] == pytest.approx(steps[0], abs=1e-4)
    assert printed["path3_inl_lsb"] == pytest.approx(steps[1], abs=1e-4)
    assert printed["path1_inl_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "codes"])
def test_garbled_sweep_fails(tmp_path, damage):
    data = np.column_stack([np.arange(64), np.arange(64) * 0.002])
    for path in range(4):
        np.savetxt(tmp_path / f"linearity{path}.dat", data)
    target = tmp_path / "linearity2.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "short":
        np.savetxt(target, data[:60])
    elif damage == "nan":
        data[5, 1] = np.nan
        np.savetxt(target, data)
    else:
        data[:, 0] *= 2
        np.savetxt(target, data)
    with pytest.raises((ValueError, OSError)):
        linearity.main(tmp_path)
