from elk_loom import corners


def test_crossings_leave_out_the_locked_corners():
    names = [c["name"] for c in corners.crossings()]
    assert len(names) == 7
    assert not {"typ", "slow_cold", "slow_hot", "fast_cold"} & set(names)


def test_crossings_stay_inside_the_ranges():
    for corner in corners.crossings():
        assert 1.08 <= corner["vdd"] <= 1.32
        assert -40 <= corner["temp"] <= 85


def test_a_run_without_row_lines_is_a_failure():
    corner = corners.crossings()[0]
    text = corners.section(corner, 0, "settle: ngspice stopped\n")
    assert "run failed" in text


def test_a_failed_exit_is_a_failure_even_with_rows():
    corner = corners.crossings()[0]
    text = corners.section(corner, 1, "row settle, met on the schematic: 0.2 LSB\n")
    assert "run failed" in text


def test_rows_are_copied_as_printed():
    corner = corners.crossings()[0]
    line = "row headroom_mux, met on the schematic: 351 mV (at least 0)"
    text = corners.section(corner, 0, "noise\n" + line + "\n")
    assert line in text and "noise" not in text


def test_a_crossing_without_a_log_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    returncode, text = corners.logged({"name": "nokit_crossing"})
    assert returncode == 1 and "did not finish" in text
