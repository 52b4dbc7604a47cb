import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

FINGERS = [
    ".subckt cell d vbn vss",
    "X0 d vbn vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=8u l=1u",
    "X1 vss vbn d vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=8u l=1u",
    "X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=1u",
    "C0 d vss 2e-15",
    ".ends cell",
]


def test_reversed_fingers_merge_with_their_areas():
    out, before, after = merge_fingers.merge(FINGERS, {("vbn", "vss", frozenset(("d", "vss"))): "XS3"})
    assert (before, after) == (3, 1)
    device = [line for line in out if line.startswith("XS3")]
    assert len(device) == 1
    words = dict(item.split("=") for item in device[0].split()[6:])
    assert words["m"] == "2"
    assert float(words["ad"]) == pytest.approx(1e-12)
    assert float(words["as"]) == pytest.approx(3e-12)


def test_wires_and_subcircuit_lines_are_kept():
    out, _, _ = merge_fingers.merge(FINGERS)
    assert out[0] == ".subckt cell d vbn vss"
    assert "C0 d vss 2e-15" in out
    assert out[-1] == ".ends cell"


def test_unlike_widths_stay_apart():
    lines = FINGERS[:2] + ["X1 vss vbn d vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=4u l=1u"]
    _, _, after = merge_fingers.merge(lines)
    assert after == 2


def test_garbled_area_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos ad=abc pd=1u as=1p ps=1u w=1u l=1u"])


def test_a_device_with_m_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2"])


def test_wire_capacitance_counts_both_ends():
    wires = merge_fingers.wire_capacitance(["C0 np vss 2e-15", "C1 np nn 3e-15", "X0 np g s b sg13_lv_nmos w=1u"])
    assert wires["np"] == pytest.approx(5.0)
    assert wires["nn"] == pytest.approx(3.0)
    assert wires["vss"] == pytest.approx(2.0)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        merge_fingers.wire_capacitance(["C0 np vss two"])
