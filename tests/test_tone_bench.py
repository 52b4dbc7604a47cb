"""Tone record taken from a whole-circuit transient"""

import numpy as np
import pytest

import synthetic
from elk_loom import characterise, model, ngspice, patterns, slots, spectrum, tone_bench
from printed import figures

SEQUENCE = patterns.sequence("tone")
CARRIER_LSB = 31.5 * 10 ** (-1 / 20)


def tone_record(**kwargs):
    rec = synthetic.record(4, 1880.0, SEQUENCE, frames=56, switches=False, **kwargs)
    rec["idd"] = 0.02 + 0.001 * np.sin(2 * np.pi * rec["time"] * 1880e6)
    return rec


def with_tone(rec, freq_mhz, level_dbc):
    """A record with one more tone, level_dbc under the carrier."""
    lsb = 2 * 4e-3 / 63 * 25.0
    amplitude = CARRIER_LSB * lsb * 10 ** (level_dbc / 20)
    rec["out"] = rec["out"] + amplitude * np.sin(2 * np.pi * freq_mhz * 1e6 * rec["time"] + 0.4)
    return rec


def analysed(rec):
    output, codes, _ = tone_bench.record_window(rec, 1880.0, 4, SEQUENCE)
    return spectrum.analyse(output, codes, 1880.0, 4, 85, 16)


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
    rec = synthetic.record(4, 1880.0, SEQUENCE, frames=52, points=800, tau=15e-12,
                           skew=(2, 1e-12), lag=lag, switches=False)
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


def test_clean_record_gives_the_plan_clearance():
    result = analysed(tone_record())
    assert tone_bench.plan_clearance(result, 4, 1880.0) == pytest.approx(87.0)


@pytest.mark.parametrize("freq_mhz", [860.0, 200.0])
def test_tone_on_an_unpredicted_bin_fails(freq_mhz):
    print(f"tone of -50 dBc at {freq_mhz:g} MHz, on no bin of the plan at 188 slots")
    result = analysed(with_tone(tone_record(), freq_mhz, -50))
    unplanned = spectrum.unplanned_tones(result, 4, 1880.0, tone_bench.UNPLANNED_FLOOR_DBC,
                                         tone_bench.HARMONIC_ORDER)
    assert [t.freq_mhz for t in unplanned] == pytest.approx([freq_mhz])
    # the hold takes 3.13 dB off the carrier at 850 MHz and nothing off the added tone
    expected = -50 - 20 * np.log10(model.zoh_transfer(850.0, 1880.0))
    assert unplanned[0].level_dbc == pytest.approx(expected, abs=0.2)
    assert tone_bench.plan_clearance(result, 4, 1880.0) is None


@pytest.mark.parametrize("freq_mhz", [470.0, 380.0, 670.0])
def test_tone_on_a_predicted_bin_passes(freq_mhz):
    print(f"tone of -50 dBc at {freq_mhz:g} MHz: an offset, a gain or timing tone, the third harmonic")
    result = analysed(with_tone(tone_record(), freq_mhz, -50))
    assert tone_bench.plan_clearance(result, 4, 1880.0) == pytest.approx(87.0)


def test_tone_under_the_floor_passes():
    result = analysed(with_tone(tone_record(), 860.0, -66))
    assert tone_bench.plan_clearance(result, 4, 1880.0) == pytest.approx(87.0)


def run_main(tmp_path, monkeypatch, capsys, seed, rec):
    """The bench on a synthetic record in place of ngspice's, with the model ideal."""
    called = []

    def simulated(folder, name, text):
        synthetic.write(rec, folder / f"{name}.dat")

    def characterised(folder, header, netlist, modes):
        called.append(modes)
        return model.ideal()

    monkeypatch.setattr(ngspice, "run", simulated)
    monkeypatch.setattr(characterise, "run", characterised)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_CORNER", "typ"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)
    tone_bench.main([])
    return figures(capsys.readouterr().out), called


@pytest.mark.parametrize("seed", ["", "3"])
def test_model_runs_on_mismatch_samples_alone(tmp_path, monkeypatch, capsys, seed):
    print(f"SIGNOFF_SEED={seed!r}")
    printed, called = run_main(tmp_path, monkeypatch, capsys, seed, tone_record())
    assert printed["interleave_clearance_mhz"] == pytest.approx(87.0)
    assert printed["idd_ma"] == pytest.approx(20.0, rel=1e-3)
    assert ("agreement_db" in printed) == bool(seed)
    assert len(called) == bool(seed)


def test_main_withholds_the_clearance_of_an_unpredicted_tone(tmp_path, monkeypatch, capsys):
    printed, _ = run_main(tmp_path, monkeypatch, capsys, "", with_tone(tone_record(), 860.0, -50))
    assert "interleave_clearance_mhz" not in printed
    assert "harmonic_dbc" in printed and "interleave_dbc" in printed


def test_short_record_fails():
    rec = tone_record()
    rec = {k: v[: len(v) // 2] for k, v in rec.items()}
    with pytest.raises(ValueError):
        tone_bench.record_window(rec, 1880.0, 4, SEQUENCE)


def test_wrong_channel_is_refused():
    with pytest.raises(SystemExit):
        tone_bench.main(["--centre", "666"])


def test_deck_takes_its_tolerance_and_solver():
    loose = tone_bench.deck("header.lib", "netlist.spice", 1880.0, 110.0, tone_bench.NOMINAL_RELTOL)
    tight = tone_bench.deck("header.lib", "netlist.spice", 1880.0, 110.0)
    assert "reltol=0.001 " in loose and "reltol=0.0003 " in tight
    assert " klu\n" in loose and " klu\n" in tight
    assert loose.index("Xdac") < loose.index("elk_slice.spice")
