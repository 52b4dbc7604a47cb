"""Frequency plan"""

import pytest

from elk_loom import plan


def freqs(tones, kind):
    return sorted(t.freq_mhz for t in tones if t.kind == kind)


def test_850_uses_four_paths():
    paths, fs = plan.mode_for(850)
    assert (paths, fs) == (4, 1880.0)
    tones = plan.interleaving_tones(850, paths, fs)
    assert freqs(tones, "offset") == [470.0, 940.0]
    assert freqs(tones, "gain/timing") == [90.0, 380.0, 560.0]
    assert plan.image(850, fs).freq_mhz == 1030.0


def test_474_uses_two_paths():
    paths, fs = plan.mode_for(474)
    assert (paths, fs) == (2, 1220.0)
    tones = plan.interleaving_tones(474, paths, fs)
    assert freqs(tones, "offset") == [610.0]
    assert freqs(tones, "gain/timing") == [136.0]
    assert plan.image(474, fs).freq_mhz == 746.0


@pytest.mark.parametrize("centre, paths", [(530, 2), (538, 3), (706, 3), (714, 4)])
def test_mode_edges(centre, paths):
    assert plan.mode_for(centre)[0] == paths


@pytest.mark.parametrize("centre, least", [(530, 77.0), (538, 8.333), (714, 15.0)])
def test_least_clearances(centre, least):
    paths, fs = plan.mode_for(centre)
    clearance = plan.clearance_mhz(centre, plan.interleaving_tones(centre, paths, fs))
    assert clearance == pytest.approx(least, abs=0.01)


def test_every_channel_is_clean():
    rows = plan.table()
    assert len(rows) == 48
    for centre, paths, fs, tones, image, clearance in rows:
        assert clearance > 0, centre
        assert image.freq_mhz - (centre + 3) >= 150, centre


def test_channel_outside_every_range_fails():
    with pytest.raises(ValueError):
        plan.mode_for(900)
