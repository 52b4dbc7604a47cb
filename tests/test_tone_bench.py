"""Tone record taken from a whole-circuit transient"""

import numpy as np
import pytest

import synthetic
from elk_loom import patterns, spectrum, tone_bench

SEQUENCE = patterns.sequence("tone")


def tone_record(**kwargs):
    rec = synthetic.record(4, 1880.0, SEQUENCE, frames=56, **kwargs)
    rec["idd"] = 0.02 + 0.001 * np.sin(2 * np.pi * rec["time"] * 1880e6)
    return rec


def test_clean_record_has_no_interleaving_tone():
    output, codes, idd = tone_bench.record_window(tone_record(), 1880.0, 4, SEQUENCE)
    assert idd == pytest.approx(0.02, rel=1e-3)
    result = spectrum.analyse(output, codes, 1880.0, 4, 85, 16)
    assert result["interleave_dbc"] < -80
    assert result["harmonic_dbc"] == pytest.approx(result["ideal_harmonic_dbc"], abs=0.5)


def test_level_error_on_one_path_shows():
    output, codes, _ = tone_bench.record_window(tone_record(slot_error=(1, 0.5)), 1880.0, 4, SEQUENCE)
    result = spectrum.analyse(output, codes, 1880.0, 4, 85, 16)
    offset = max(s.level_dbc for s in result["spurs"] if s.label == "offset")
    assert result["interleave_dbc"] == pytest.approx(offset)
    assert -45 < offset < -30


def test_short_record_fails():
    rec = tone_record()
    rec = {k: v[: len(v) // 2] for k, v in rec.items()}
    with pytest.raises(ValueError):
        tone_bench.record_window(rec, 1880.0, 4, SEQUENCE)


def test_wrong_channel_is_refused():
    with pytest.raises(SystemExit):
        tone_bench.main(["--centre", "666"])
