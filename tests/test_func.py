"""Whole-circuit function measurement"""

import numpy as np
import pytest

import synthetic
from elk_loom import func, patterns, plan, slots
from printed import figures

SEQUENCE = patterns.sequence("func")
MODES = dict(plan.MODES)


def judge(paths, **faults):
    fs = MODES[paths]
    return func.judge_mode(synthetic.record(paths, fs, SEQUENCE, **faults), paths, fs, SEQUENCE)


def expected_margin_ps(paths, overlap=0.0):
    # switches move as the latch opens at the end of the window before, plus the driver
    period = 1e-6 / MODES[paths]
    return ((paths - 1) * period - overlap - synthetic.SWITCH_DELAY) * 1e12


def run_main(folder, capsys, **per_mode):
    for paths, fs in plan.MODES:
        rec = synthetic.record(paths, fs, SEQUENCE, **per_mode.get(f"n{paths}", {}))
        synthetic.write(rec, folder / f"func_n{paths}.dat")
    func.main(folder)
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("paths", [2, 3, 4])
def test_clean_run_passes(paths):
    print(f"clean record, N={paths}")
    result = judge(paths)
    assert result["error_lsb"] < 0.05
    assert result["fullscale_ma"] == pytest.approx(4.0, rel=1e-3)
    assert result["code_margin_ps"] == pytest.approx(expected_margin_ps(paths), abs=0.5)
    assert not result["faults"]


def test_code_lines_move_inside_their_window_legally():
    print("codes arrive 300 ps after load[k] at the opening of their own window, N=4")
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    found, _ = slots.find_slots(rec, 1e-6 / 1880.0, 4)
    lines = np.concatenate([slots.crossings(rec["time"], rec[f"c1{bit}"], 0.6) for bit in range(10)])
    inside = [s for s in found if s.path == 1 and np.any((lines > s.start) & (lines < s.end))]
    assert len(inside) > 5
    assert not func.judge_mode(rec, 4, 1880.0, SEQUENCE)["faults"]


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
def test_switch_edge_inside_own_window_is_an_error(path):
    print(f"path {path} switches move 30 ps into its window")
    result = judge(4, late_switch=(path, 10, 30))
    assert result["error_lsb"] == 63
    assert any("switch edge" in f.fault for f in result["faults"])


def test_switches_of_a_whole_path_late_still_give_a_figure():
    print("path 1 switches move 30 ps into every one of its windows, N=2")
    result = judge(2, late_switch=(1, None, 30))
    assert result["error_lsb"] == 63
    assert sum("switch edge" in f.fault for f in result["faults"]) > 5


def test_late_code_past_the_window_moves_the_margin():
    print("code 1.5 ns after load[k] at N=4, past the end of its window")
    period = 1e-6 / 1880.0
    result = judge(4, logic_delay=1.5e-9)
    expected = (4 * period - 1.5e-9 - synthetic.SWITCH_DELAY) * 1e12
    assert result["code_margin_ps"] == pytest.approx(expected, abs=0.5)
    assert not result["faults"]


@pytest.mark.parametrize("path, lsb", [(0, 1.5), (2, -1.5)])
def test_level_error_on_one_path(path, lsb):
    result = judge(4, slot_error=(path, lsb))
    assert 1.0 < result["error_lsb"] < 1.5


def test_late_pass_off_is_not_an_error():
    print("each pass window open 140 ps into the next slot")
    result = judge(3, overlap=140e-12)
    assert result["error_lsb"] < 0.05 and not result["faults"]
    assert result["code_margin_ps"] == pytest.approx(expected_margin_ps(3, 140e-12), abs=0.5)


def test_pass_window_over_the_next_reading_is_an_error():
    print("each pass window open through the next path's reading")
    period = 1 / 1880e6
    with pytest.raises(ValueError, match="clean slots"):
        judge(4, overlap=0.97 * period)


@pytest.mark.parametrize("paths, dead", [(2, 1), (4, 0), (4, 2)])
def test_path_that_never_passes_fails(paths, dead):
    print(f"pass line of path {dead} held low, N={paths}")
    with pytest.raises(ValueError, match=f"path {dead} shows no slot"):
        judge(paths, dead_path=dead)


def test_path_that_stops_passing_leaves_a_gap():
    print("pass line of path 2 low from the middle of the record, N=4")
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    stop = rec["time"][len(rec["time"]) // 2]
    rec["gp2"] = np.where(rec["time"] > stop, 0.0, rec["gp2"])
    result = func.judge_mode(rec, 4, 1880.0, SEQUENCE)
    assert result["error_lsb"] == 63
    assert any("no path passes" in f.fault for f in result["faults"])


def test_latency_is_not_fitted():
    print("reset released a frame late, so every path plays one frame ahead of the count")
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    rec["rst"] = np.interp(rec["time"] - 4 / 1880e6, rec["time"], rec["rst"])
    result = func.judge_mode(rec, 4, 1880.0, SEQUENCE)
    assert result["error_lsb"] > 1


def test_record_without_falling_thermometer_bits_fails():
    print("pattern of one code a path, so no thermometer bit ever falls")
    steady = [40, 50, 60, 30] * 24
    with pytest.raises(ValueError, match="thermometer bits"):
        func.judge_mode(synthetic.record(4, 1880.0, steady), 4, 1880.0, steady)


@pytest.mark.parametrize("bad, good", [(2, 4), (4, 2)])
def test_worst_error_over_the_modes(tmp_path, capsys, bad, good):
    print(f"1.3 LSB on path 1 at N={bad}, 0.6 LSB at N={good}")
    printed = run_main(tmp_path, capsys, **{f"n{bad}": {"slot_error": (1, 1.3)},
                                            f"n{good}": {"slot_error": (0, 0.6)}})
    assert printed["error_lsb"] == pytest.approx(printed[f"n{bad}_error_lsb"])
    assert printed[f"n{bad}_error_lsb"] > printed[f"n{good}_error_lsb"] > 0.3


@pytest.mark.parametrize("low, high, expected", [(3.7, 4.2, 3.7), (3.9, 4.3, 4.3)])
@pytest.mark.parametrize("order", ["n2 low", "n4 low"])
def test_full_scale_farthest_from_nominal(tmp_path, capsys, low, high, expected, order):
    print(f"full scale {low} and {high} mA, {order}")
    first, second = ("n2", "n4") if order == "n2 low" else ("n4", "n2")
    printed = run_main(tmp_path, capsys, **{first: {"full_scale_ma": low}, second: {"full_scale_ma": high}})
    assert printed["fullscale_ma"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("late", ["n2", "n4"])
def test_least_code_margin_over_the_modes(tmp_path, capsys, late):
    # A late code at N=4 leaves 527.6 ps against N=2's 719.7 ps, and N=2 with
    # the same lateness leaves less still.
    print(f"code 1.5 ns after load[k] at {late}")
    printed = run_main(tmp_path, capsys, **{late: {"logic_delay": 1.5e-9}})
    other = "n4" if late == "n2" else "n2"
    assert printed["code_margin_ps"] == pytest.approx(printed[f"{late}_code_margin_ps"])
    assert printed[f"{late}_code_margin_ps"] < printed[f"{other}_code_margin_ps"]
    assert printed["n3_code_margin_ps"] == pytest.approx(expected_margin_ps(3), abs=0.5)


def test_record_without_switch_gates_fails(tmp_path):
    rec = synthetic.record(4, 1880.0, SEQUENCE, switches=False)
    synthetic.write(rec, tmp_path / "func_n4.dat")
    with pytest.raises(ValueError, match="xp00"):
        slots.read_record(tmp_path / "func_n4.dat", func.REQUIRED)
    with pytest.raises(ValueError, match="xp00"):
        func.judge_mode(rec, 4, 1880.0, SEQUENCE)


@pytest.mark.parametrize("damage", ["missing", "column", "nan", "short"])
def test_garbled_record_fails(tmp_path, damage):
    rec = synthetic.record(4, 1880.0, SEQUENCE)
    if damage == "column":
        del rec["xn27"]
    elif damage == "nan":
        rec["out"][50] = np.nan
    elif damage == "short":
        rec = {k: v[:400] for k, v in rec.items()}
    target = tmp_path / "func_n4.dat"
    if damage != "missing":
        synthetic.write(rec, target)
    with pytest.raises((ValueError, OSError)):
        func.judge_mode(slots.read_record(target, func.REQUIRED), 4, 1880.0, SEQUENCE)
