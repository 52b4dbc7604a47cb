"""Tone record taken from a whole-circuit transient"""

import numpy as np
import pytest

import synthetic
from elk_loom import patterns, slots, spectrum, tone_bench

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


def test_bin_means_integrate_the_record_between_its_points():
    print("means of a piecewise-linear record over intervals that split its segments")
    time = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    value = np.array([0.0, 2.0, -1.0, 4.0, 4.0])
    means = slots.bin_means(time, value, [0.5, 1.25, 3.0, 6.0])

    # areas by hand: triangles and trapezoids of each straight segment
    first = (0.5 * (1.0 + 2.0) * 0.5 + 0.5 * (2.0 + 0.5) * 0.25) / 0.75
    second = (0.5 * (0.5 - 1.0) * 0.25 + 0.5 * (-1.0 + 2.0) * 1.5) / 1.75
    third = (0.5 * (2.0 + 4.0) * 1.0 + 4.0 * 2.0) / 3.0
    assert means == pytest.approx([first, second, third], abs=1e-12)


def test_bins_outside_the_record_fail():
    with pytest.raises(ValueError):
        slots.bin_means([0.0, 1.0], [1.0, 1.0], [0.5, 1.5])


@pytest.mark.parametrize("lag_bins", [0.0, 0.3, 0.7])
def test_one_picosecond_skew_gives_its_closed_form_tone(lag_bins):
    # Point samples of this record read no tone at all when the steps fall on the
    # sample grid, and anywhere from 11 dB low to 8 dB high with a pole.
    period = 1e-6 / 1880.0
    lag = lag_bins * period / 16
    print(f"path 2 late by 1 ps, output steps {lag * 1e12:.1f} ps after the windows, 15 ps pole")
    rec = synthetic.record(4, 1880.0, SEQUENCE, frames=50, points=800, tau=15e-12,
                           skew=(2, 1e-12), lag=lag)
    rec["idd"] = np.full_like(rec["time"], 0.02)
    output, codes, _ = tone_bench.record_window(rec, 1880.0, 4, SEQUENCE)
    result = spectrum.analyse(output, codes, 1880.0, 4, 85, 16)
    for tone in (s for s in result["spurs"] if s.label == "gain/timing"):
        expected = synthetic.timing_tone_dbc(tone.freq_mhz * 1e6, 850e6, 1e-12, 15e-12, 4, 1880e6)
        print(f"{tone.freq_mhz:.0f} MHz: {tone.level_dbc:.2f} dBc, closed form {expected:.2f}")
        assert tone.level_dbc == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("model_error, transistor_error, expected", [(0.02, 0.01, 6.02), (0.01, 0.02, -6.02)])
def test_agreement_is_model_less_transistors(model_error, transistor_error, expected):
    print(f"gain error of {model_error:.0%} on path 1 in the model, {transistor_error:.0%} in the transistors")
    codes = np.array(SEQUENCE)

    def analysed(error):
        gain = np.where(np.arange(len(codes)) % 4 == 1, 1 + error, 1.0)
        return spectrum.analyse(spectrum.zoh_record((codes - 31.5) * gain, 16), codes, 1880.0, 4, 85, 16)

    assert tone_bench.agreement_db(analysed(model_error), analysed(transistor_error)) == pytest.approx(expected, abs=0.1)


def test_short_record_fails():
    rec = tone_record()
    rec = {k: v[: len(v) // 2] for k, v in rec.items()}
    with pytest.raises(ValueError):
        tone_bench.record_window(rec, 1880.0, 4, SEQUENCE)


def test_wrong_channel_is_refused():
    with pytest.raises(SystemExit):
        tone_bench.main(["--centre", "666"])
