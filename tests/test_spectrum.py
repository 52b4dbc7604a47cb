"""Spur table of the tone bench"""

import numpy as np
import pytest

from elk_loom import spectrum

SLOTS, CENTRE, PATHS, FS, POINTS = 188, 85, 4, 1880.0, 16


def tone_codes(slots=SLOTS, centre=CENTRE, phase=0.3):
    n = np.arange(slots)
    amplitude = 31.5 * 10 ** (-1 / 20)
    return np.round(31.5 + amplitude * np.sin(2 * np.pi * centre * n / slots + phase)).astype(int)


def path_mask(path, slots=SLOTS, paths=PATHS):
    return (np.arange(slots) % paths) == path


def delayed(record, delay_ps, fs=FS, points=POINTS):
    freqs = np.fft.rfftfreq(len(record), d=1.0 / (fs * 1e6 * points))
    return np.fft.irfft(np.fft.rfft(record) * np.exp(-2j * np.pi * freqs * delay_ps * 1e-12),
                        n=len(record))


def zoh_transfer(b, slots=SLOTS, points=POINTS):
    x = np.pi * b / (slots * points)
    return abs(np.sin(points * x) / (points * np.sin(x)))


def level(result, freq_mhz):
    match = [s for s in result["spurs"] if abs(s.freq_mhz - freq_mhz) < 1e-6]
    assert len(match) == 1, f"no single spur at {freq_mhz} MHz"
    return match[0]


def test_ideal_codes_have_no_interleaving_error():
    print("ideal record, scaled and delayed by 7.3 ps")
    codes = tone_codes()
    record = 0.012 * (spectrum.zoh_record(codes, POINTS) - 31.5) + 0.9
    result = spectrum.analyse(delayed(record, 7.3), codes, FS, PATHS, CENTRE, POINTS)
    assert result["interleave_dbc"] < -90
    assert result["delay_ps"] == pytest.approx(7.3, abs=0.05)


def test_gain_error_gives_formula_level():
    print("1 % gain error on path 1")
    codes = tone_codes()
    epsilon = 0.01
    gain = np.where(path_mask(1), 1 + epsilon, 1.0)
    record = spectrum.zoh_record((codes - 31.5) * gain, POINTS)
    result = spectrum.analyse(record, codes, FS, PATHS, CENTRE, POINTS)
    for freq in (90.0, 380.0, 560.0):
        b = int(round(freq / (FS / SLOTS)))
        expected = 20 * np.log10(epsilon / PATHS * zoh_transfer(b) / zoh_transfer(CENTRE))
        spur = level(result, freq)
        assert spur.label == "gain/timing"
        assert spur.level_dbc == pytest.approx(expected, abs=0.5)
    assert result["interleave_dbc"] == pytest.approx(
        max(level(result, f).level_dbc for f in (90.0, 380.0, 560.0)), abs=1e-9)


def test_edge_shift_gives_timing_tone():
    print("2 ps shift of path 2")
    codes = tone_codes()
    shift = 2.0
    mask = np.repeat(path_mask(2), POINTS)
    centred = spectrum.zoh_record(codes - 31.5, POINTS)
    record = delayed(np.where(mask, centred, 0.0), shift) + np.where(mask, 0.0, centred)
    result = spectrum.analyse(record, codes, FS, PATHS, CENTRE, POINTS)
    for freq in (380.0, 560.0):
        b = int(round(freq / (FS / SLOTS)))
        ratio = 2 * abs(np.sin(np.pi * freq * 1e6 * shift * 1e-12)) / PATHS
        expected = 20 * np.log10(ratio * zoh_transfer(b) / zoh_transfer(CENTRE))
        assert level(result, freq).level_dbc == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("offset_path, gain_path", [(0, 3), (3, 0)])
@pytest.mark.parametrize("offset_lsb, epsilon", [(0.4, 0.002), (0.02, 0.03)])
def test_worst_tone_wins_in_both_orders(offset_path, gain_path, offset_lsb, epsilon):
    print(f"offset {offset_lsb} LSB on path {offset_path}, gain {epsilon} on path {gain_path}")
    codes = tone_codes()
    centred = (codes - 31.5) * np.where(path_mask(gain_path), 1 + epsilon, 1.0)
    centred = centred + np.where(path_mask(offset_path), offset_lsb, 0.0)
    result = spectrum.analyse(spectrum.zoh_record(centred, POINTS), codes, FS, PATHS, CENTRE, POINTS)
    offset = max(level(result, f).level_dbc for f in (470.0, 940.0))
    gain = max(level(result, f).level_dbc for f in (90.0, 380.0, 560.0))
    assert result["interleave_dbc"] == pytest.approx(max(offset, gain), abs=1e-9)
    assert (offset > gain) == (offset_lsb > 0.1)


def test_labels_at_850():
    print("plan case at 850 MHz, N=4")
    codes = tone_codes()
    result = spectrum.analyse(spectrum.zoh_record(codes, POINTS), codes, FS, PATHS, CENTRE, POINTS)
    labels = {s.freq_mhz: s.label for s in result["spurs"]}
    assert labels[470.0] == labels[940.0] == "offset"
    assert labels[90.0] == labels[380.0] == labels[560.0] == "gain/timing"
    assert sum(1 for s in result["spurs"] if s.from_error) == 5
    assert labels[180.0] == "harmonic 2" and labels[670.0] == "harmonic 3"
    assert result["image"].freq_mhz == pytest.approx(1030.0)
    assert result["interleave_clearance_mhz"] == pytest.approx(87.0)


def test_labels_at_474():
    print("plan case at 474 MHz, N=2")
    slots, centre, fs = 610, 237, 1220.0
    codes = tone_codes(slots, centre)
    result = spectrum.analyse(spectrum.zoh_record(codes, 4), codes, fs, 2, centre, 4)
    interleaving = {s.freq_mhz: s.label for s in result["spurs"] if s.from_error}
    assert interleaving == {136.0: "gain/timing", 610.0: "offset"}
    assert result["image"].freq_mhz == pytest.approx(746.0)


def test_ideal_harmonics_are_printed_beside():
    codes = tone_codes()
    result = spectrum.analyse(spectrum.zoh_record(codes, POINTS), codes, FS, PATHS, CENTRE, POINTS)
    assert result["harmonic_dbc"] == pytest.approx(result["ideal_harmonic_dbc"], abs=1e-6)
    assert -50 < result["ideal_harmonic_dbc"] < -36


@pytest.mark.parametrize("damage", ["short", "nan", "bin"])
def test_garbled_record_fails(damage):
    codes = tone_codes()
    record = spectrum.zoh_record(codes, POINTS)
    centre = CENTRE
    if damage == "short":
        record = record[:-3]
    elif damage == "nan":
        record[100] = np.nan
    else:
        centre = 94
    with pytest.raises(ValueError):
        spectrum.analyse(record, codes, FS, PATHS, centre, POINTS)


def test_planned_bins_at_850():
    print("plan case at 850 MHz, N=4, harmonics to the fifth")
    codes = tone_codes()
    result = spectrum.analyse(spectrum.zoh_record(codes, POINTS), codes, FS, PATHS, CENTRE, POINTS)
    planned = spectrum.planned_bins(result, PATHS, FS, 5)
    # carrier 85, offsets 47 and 94, gain and timing 9, 38 and 56, harmonics 2 to 5 on 18, 67, 36 and 49
    assert planned == {85, 47, 94, 9, 38, 56, 18, 67, 36, 49}


def test_ideal_record_has_no_unplanned_tone():
    codes = tone_codes()
    result = spectrum.analyse(spectrum.zoh_record(codes, POINTS), codes, FS, PATHS, CENTRE, POINTS)
    assert spectrum.unplanned_tones(result, PATHS, FS, -60.0, 10) == []
