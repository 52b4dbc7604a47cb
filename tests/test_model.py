"""Behavioural model and its in-channel SNDR"""

import numpy as np
import pytest

import synthetic
from elk_loom import model, spectrum

FS4 = 1880.0


def gain_tone_dbc(epsilon, paths, freq_mhz, centre_mhz, fs_mhz):
    """Tone of one path's gain error against the carrier, both through the hold."""
    ratio = model.zoh_transfer(freq_mhz, fs_mhz) / model.zoh_transfer(centre_mhz, fs_mhz)
    return 20 * np.log10(epsilon / paths * ratio)


def gain_timing(result):
    return [s for s in result["spurs"] if s.label == "gain/timing"]


def move_edges(dac, path, on, off, paths=4):
    """Move the lines and both sides' currents of one path, on and off edges apart."""
    dac.edges_s[paths][path] += np.array([on, on, off, off])
    dac.side_edges_s[paths][path, :, 0, 0] += on
    dac.side_edges_s[paths][path, :, 1, 0] += off


@pytest.mark.parametrize("centre, expected", [(474.0, 57.0), (666.0, 58.1), (850.0, 58.8)])
def test_ideal_six_bits_gives_white_quantisation(centre, expected):
    print(f"ideal six-bit DAC at {centre:g} MHz")
    result = model.channel(model.ideal(), centre)
    assert result["interleave_dbc"] < -150
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("centre", [474.0, 666.0, 850.0])
def test_five_bits_loses_six_db(centre):
    print(f"ideal five-bit DAC at {centre:g} MHz")
    six = model.channel(model.ideal(), centre)["sndr_db"]
    five = model.channel(model.ideal(bits=5), centre)["sndr_db"]
    assert 5.5 < six - five < 7.0


def test_gain_error_on_one_path_gives_formula_tone():
    print("1 % gain error on path 2 at 850 MHz")
    dac = model.ideal()
    dac.cells_a[2] *= 1.01
    result = model.channel(dac, 850.0)
    tones = gain_timing(result)
    assert len(tones) == 3
    for tone in tones:
        expected = gain_tone_dbc(0.01, 4, tone.freq_mhz, result["freqs"][np.argmax(np.abs(result["spectrum"]))], FS4)
        assert tone.level_dbc == pytest.approx(expected, abs=0.5)


def test_pulse_width_error_gives_gain_tone():
    # A window wider by w on both ends carries w/T more charge a slot, which
    # the sampled record sees as a gain error of w/T on that path, shaped by
    # where in the slot the extra charge lies.
    print("pass window of path 1 wider by 4 ps, 850 MHz, 30 ps pole")
    width = 4e-12
    dac = model.ideal()
    dac.tau_s = 30e-12
    move_edges(dac, 1, -width / 2, width / 2)
    result = model.channel(dac, 850.0)
    period = 1e-6 / FS4
    centre = result["freqs"][np.argmax(np.abs(result["spectrum"]))]
    for tone in gain_timing(result):
        shape = abs(np.cos(np.pi * tone.freq_mhz / FS4)) / model.zoh_transfer(tone.freq_mhz, FS4)
        expected = gain_tone_dbc(width / period, 4, tone.freq_mhz, centre, FS4) + 20 * np.log10(shape)
        assert tone.level_dbc == pytest.approx(expected, abs=0.5)
    assert result["interleave_dbc"] > -60


def test_skew_gives_timing_tone():
    print("path 3 late by 2 ps, 850 MHz, 30 ps pole")
    shift = 2e-12
    dac = model.ideal()
    dac.tau_s = 30e-12
    move_edges(dac, 3, shift, shift)
    result = model.channel(dac, 850.0)
    centre = result["freqs"][np.argmax(np.abs(result["spectrum"]))]
    for tone in gain_timing(result):
        ratio = 2 * abs(np.sin(np.pi * tone.freq_mhz * 1e6 * shift)) / 4
        expected = 20 * np.log10(ratio * model.zoh_transfer(tone.freq_mhz, FS4) / model.zoh_transfer(centre, FS4))
        assert tone.level_dbc == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("tau", [0.0, 15e-12, 30e-12])
@pytest.mark.parametrize("position", range(8))
def test_one_picosecond_skew_at_every_grid_position(tau, position):
    period = 1e-6 / FS4
    common = position * period / model.POINTS / 8
    print(f"path 2 late by 1 ps, edges {common * 1e12:.2f} ps after the clock, pole {tau * 1e12:.0f} ps")
    dac = model.ideal()
    dac.tau_s = tau
    for path in range(4):
        move_edges(dac, path, common, common)
    move_edges(dac, 2, 1e-12, 1e-12)
    result = model.channel(dac, 850.0)
    centre = result["freqs"][np.argmax(np.abs(result["spectrum"]))]
    tones = gain_timing(result)
    assert len(tones) == 3
    for tone in tones:
        expected = synthetic.timing_tone_dbc(tone.freq_mhz * 1e6, centre * 1e6, 1e-12, tau, 4, FS4 * 1e6)
        assert tone.level_dbc == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("path", [1, 3])
def test_dynamic_offset_gives_formula_offset_tone(path):
    # An offset o held for one slot in N is a pulse train of period N slots, whose
    # tones at k fs/N carry o/N through the hold of one slot.
    print(f"dynamic offset of 1 mV on path {path}, 850 MHz")
    offset = 1e-3
    dac = model.ideal()
    dac.dynamic_offset_v[4][path] = offset
    result = model.channel(dac, 850.0)
    carrier = np.max(np.abs(result["spectrum"]))
    tones = [s for s in result["spurs"] if s.label == "offset"]
    assert [t.freq_mhz for t in tones] == pytest.approx([470.0, 940.0])
    for tone in tones:
        expected = 20 * np.log10(offset / 4 * model.zoh_transfer(tone.freq_mhz, FS4) / carrier)
        assert tone.level_dbc == pytest.approx(expected, abs=0.3)


def test_dynamic_gain_gives_gain_tone():
    print("dynamic gain of 1 % on path 2, 850 MHz")
    dac = model.ideal()
    dac.dynamic_gain[4][2] = 0.01
    result = model.channel(dac, 850.0)
    centre = result["freqs"][np.argmax(np.abs(result["spectrum"]))]
    for tone in gain_timing(result):
        assert tone.level_dbc == pytest.approx(gain_tone_dbc(0.01, 4, tone.freq_mhz, centre, FS4), abs=0.5)


def test_code_dependent_edge_is_not_a_skew_of_its_mean():
    # With each side's edges late by s per full scale of the side's own current, the
    # charge that a slot moves is R (I_set^2 - I_clear^2) s / I_fs = s times the path's
    # level, so the path's timing tone is that of a skew of s, not of the mean s/2.
    print("edges of path 2 late by 4 ps per full scale of each side's current, 850 MHz")
    slope, tau = 4e-12, 15e-12
    dac = model.ideal()
    dac.tau_s = tau
    dac.side_edges_s[4][2, :, :, 1] = slope
    result = model.channel(dac, 850.0)
    mean = model.ideal()
    mean.tau_s = tau
    move_edges(mean, 2, slope / 2, slope / 2)
    skewed = model.channel(mean, 850.0)
    centre = result["freqs"][np.argmax(np.abs(result["spectrum"]))]
    for tone, skew_tone in zip(gain_timing(result), gain_timing(skewed)):
        expected = synthetic.timing_tone_dbc(tone.freq_mhz * 1e6, centre * 1e6, slope, tau, 4, FS4 * 1e6)
        print(f"{tone.freq_mhz:.1f} MHz: {tone.level_dbc:.2f} dBc, skew of the mean {skew_tone.level_dbc:.2f} dBc")
        assert tone.level_dbc == pytest.approx(expected, abs=0.3)
        assert tone.level_dbc - skew_tone.level_dbc == pytest.approx(20 * np.log10(2), abs=0.3)


def test_slot_means_hold_each_path_at_its_code():
    print("codes 8 and 55 in turn, a 2 mV dynamic offset on path 3")
    dac = model.ideal()
    dac.tau_s = 15e-12
    dac.dynamic_offset_v[4][3] = 2e-3
    means = model.slot_means(dac, [8, 55, 8, 55], 4, FS4)
    levels = dac.levels()
    expected = [levels[0, 8], levels[1, 55], levels[2, 8], levels[3, 55] + 2e-3]
    # the pole carries a little of each slot into the next
    assert means == pytest.approx(expected, abs=0.05 * (levels[0, 55] - levels[0, 8]))
    assert means[3] - means[1] == pytest.approx(2e-3, rel=0.05)


@pytest.mark.parametrize("worse", [0, 3])
def test_worst_channel_is_the_lowest_sndr(worse):
    print(f"offset on path {worse}")
    dac = model.ideal()
    dac.offset_v[worse] = 0.02
    result = model.channel(dac, 850.0)
    offsets = [s.level_dbc for s in result["spurs"] if s.label == "offset"]
    assert result["interleave_dbc"] == pytest.approx(max(offsets))


def test_noise_lowers_sndr():
    print("thermal noise at the quantisation level")
    dac = model.ideal()
    quiet = model.channel(dac, 666.0)
    dac.noise_v2_hz = np.full(2, quiet["quantisation"] / (model.CHANNEL_MHZ * 1e6))
    noisy = model.channel(dac, 666.0)
    assert quiet["sndr_db"] - noisy["sndr_db"] == pytest.approx(10 * np.log10(2), abs=0.01)


def test_levels_follow_the_cells():
    dac = model.ideal()
    levels = dac.levels()
    lsb = 2 * 4e-3 / 63 * 25.0
    assert np.allclose(np.diff(levels, axis=1), lsb)
    assert levels[0, 0] == pytest.approx(-4e-3 * 25.0)


def test_edge_out_of_reach_fails():
    dac = model.ideal()
    dac.side_edges_s[4][0, 1, 1, 0] = 2.2e-9
    with pytest.raises(ValueError):
        model.record(dac, [1, 2, 3, 4], 4, FS4)


def near_carrier_record(offset_bins, level_dbc, harmonic_dbc=None, centre_mhz=850.0):
    """A -1 dBFS tone of 6144 slots with one more tone offset_bins from the carrier."""
    paths, fs = model.plan.mode_for(centre_mhz)
    centre = model.coherent_bin(centre_mhz, fs, model.SLOTS)
    codes = model.tone_codes(model.SLOTS, centre)
    record = spectrum.zoh_record(codes - 31.5, model.POINTS)
    time = np.arange(len(record)) / model.POINTS
    amplitude = 31.5 * 10 ** (-1 / 20) * model.zoh_transfer(centre * fs / model.SLOTS, fs)
    for bin_, level in ((centre + offset_bins, level_dbc), (3 * centre, harmonic_dbc)):
        if level is not None:
            record = record + amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * bin_ * time / model.SLOTS)
    result = spectrum.analyse(record, codes, fs, paths, centre, model.POINTS, max_order=model.HARMONIC_ORDER)
    return result, fs / model.SLOTS


def test_tone_one_bin_from_the_carrier_reads_negative():
    print("tone of -60 dBc one bin above the carrier at 850 MHz, 6144 slots")
    result, width = near_carrier_record(1, -60)
    clearance, tone = spectrum.measured_clearance(result, model.HARMONIC_ORDER)
    assert tone.bin == result["centre_bin"] + 1
    assert tone.level_dbc == pytest.approx(-60, abs=0.2)
    assert clearance == pytest.approx(width - 3.0)
    assert clearance < 0


def test_clearance_skips_the_harmonics():
    print("third harmonic at -45 dBc, a tone of -70 dBc 200 bins from the carrier")
    result, width = near_carrier_record(200, -70, harmonic_dbc=-45)
    clearance, tone = spectrum.measured_clearance(result, model.HARMONIC_ORDER)
    assert tone.bin == result["centre_bin"] + 200
    assert clearance == pytest.approx(200 * width - 3.0)


def test_channel_measures_the_clearance_of_its_largest_tone():
    print("gain error of 1 % on path 2 at 850 MHz: the largest tone is the gain tone at 90 MHz")
    dac = model.ideal()
    dac.cells_a[2] *= 1.01
    result = model.channel(dac, 850.0)
    largest = max(gain_timing(result), key=lambda s: s.level_dbc)
    assert result["largest_tone"].bin == largest.bin
    assert result["interleave_clearance_mhz"] == pytest.approx(abs(850.0 - largest.freq_mhz) - 3.0, abs=0.5)
