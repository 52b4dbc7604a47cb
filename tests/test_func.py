"""Whole-circuit function measurement"""

import numpy as np
import pytest

import synthetic
from elk_loom import func, patterns, plan, slots

SEQUENCE = patterns.sequence("func")


def judge(paths, **faults):
    fs = dict(plan.MODES)[paths]
    return func.judge_mode(synthetic.record(paths, fs, SEQUENCE, **faults), paths, fs, SEQUENCE)


@pytest.mark.parametrize("paths", [2, 3, 4])
def test_clean_run_passes(paths):
    print(f"clean record, N={paths}")
    result = judge(paths)
    assert result["error_lsb"] < 0.05
    assert result["fullscale_ma"] == pytest.approx(4.0, rel=1e-3)
    assert not result["faults"]


def test_half_current_and_inverted_output_are_seen():
    print("2 mA full scale, then swapped outputs")
    assert judge(4, full_scale_ma=2.0)["fullscale_ma"] == pytest.approx(2.0, rel=1e-3)
    assert judge(4, polarity=-1.0)["fullscale_ma"] == pytest.approx(-4.0, rel=1e-3)


def test_load_resistance_enters_full_scale():
    result = judge(4, load_ohm=55.0)
    assert result["load_ohm"] == pytest.approx(55.0)
    assert result["fullscale_ma"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("paths", [2, 4])
def test_wrong_frame_sample_is_an_error(paths):
    print(f"path 1 plays the next frame's sample, N={paths}")
    result = judge(paths, wrong_sample=(1, 9))
    assert result["error_lsb"] > 1


@pytest.mark.parametrize("path", [0, 3])
def test_code_edge_inside_own_slot_is_an_error(path):
    print(f"path {path} code changes 30 ps into its slot")
    result = judge(4, late_code=(path, 10, 30))
    assert result["error_lsb"] == 63
    assert any("code edge" in f.fault for f in result["faults"])


def test_late_codes_of_a_whole_path_still_give_a_figure():
    print("path 1 code changes 30 ps into every one of its slots, N=2")
    result = judge(2, late_code=(1, None, 30))
    assert result["error_lsb"] == 63
    assert sum("code edge" in f.fault for f in result["faults"]) > 5


@pytest.mark.parametrize("path, lsb", [(0, 1.5), (2, -1.5)])
def test_level_error_on_one_path(path, lsb):
    result = judge(4, slot_error=(path, lsb))
    assert 1.0 < result["error_lsb"] < 1.5


def test_late_pass_off_is_not_an_error():
    print("each pass window open 140 ps into the next slot")
    result = judge(3, overlap=140e-12)
    assert result["error_lsb"] < 0.05 and not result["faults"]


def test_pass_window_over_the_next_reading_is_an_error():
    print("each pass window open through the next path's reading")
    period = 1 / 1880e6
    with pytest.raises(ValueError, match="clean slots"):
        judge(4, overlap=0.97 * period)


def test_latency_is_not_fitted():
    print("record whose every path plays one frame late")
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    rec["frame"] = np.roll(rec["frame"], 4 * 40)
    result = func.judge_mode(rec, 4, 1880.0, SEQUENCE)
    assert result["error_lsb"] > 1


def test_main_prints_worst_mode(tmp_path, capsys):
    for paths, fs in plan.MODES:
        faults = {"full_scale_ma": 3.7} if paths == 3 else {}
        synthetic.write(synthetic.record(paths, fs, SEQUENCE, **faults), tmp_path / f"func_n{paths}.dat")
    func.main(tmp_path)
    out = capsys.readouterr().out
    assert "fullscale_ma = 3.7000" in out
    assert "error_lsb = 0.0" in out


@pytest.mark.parametrize("damage", ["missing", "column", "nan", "short"])
def test_garbled_record_fails(tmp_path, damage):
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    if damage == "column":
        del rec["frame"]
    elif damage == "nan":
        rec["out"][50] = np.nan
    elif damage == "short":
        rec = {k: v[:400] for k, v in rec.items()}
    target = tmp_path / "func_n4.dat"
    if damage != "missing":
        synthetic.write(rec, target)
    with pytest.raises((ValueError, OSError)):
        func.judge_mode(slots.read_record(target), 4, 1880.0, SEQUENCE)
