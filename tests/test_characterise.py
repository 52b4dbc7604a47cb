"""Model parameters read from block runs"""

import numpy as np
import pytest

from elk_loom import characterise, model

FS = 1880.0
PERIOD = 1e-6 / FS
VDD = 1.2
CLOCK_DELAY = 40e-12
EDGE = 20e-12


def ramp(time, at, rising):
    step = np.clip((time - at) / EDGE + 0.5, 0, 1)
    return step if rising else 1 - step


def write_edges(path, paths, delays, drop=None, side_edges=None, currents=None, slot_levels=None,
                fs=FS):
    """Clock, lines, pass currents and output of an edge run in the characterisation's schedule.

    delays[k] are the four line crossings after the clock edge of path k's slot;
    side_edges[code, k, side] the on and off edge of each side's current,
    currents[code, k, side] its settled value and slot_levels[code, k] the
    output over each slot, at the first code before the switch and the second
    after it. drop is (path, slot) whose pass window is left out."""
    period = 1e-6 / fs
    switch, stop = characterise.edge_schedule(paths, fs)
    if side_edges is None:
        side_edges = np.tile(np.stack([delays[:, [0, 1]].mean(axis=1), delays[:, [2, 3]].mean(axis=1)],
                                      axis=-1)[None, :, None, :], (2, 1, 2, 1))
    if currents is None:
        currents = np.full((2, model.PATHS, 2), 2e-3)
    if slot_levels is None:
        slot_levels = np.zeros((2, model.PATHS))
    time = np.arange(0, stop, 0.5e-12)
    count = int(stop / period) + 1
    clock_edges = CLOCK_DELAY + period * np.arange(count + 1)
    clock = np.zeros_like(time)
    for t in clock_edges:
        clock = np.maximum(clock, ramp(time, t, True) * ramp(time, t + period / 2, False))
    columns = {"time": time, "v(clk)": VDD * clock, "v(vdd)": np.full_like(time, VDD)}
    output = np.zeros_like(time)
    gates = {k: (np.zeros_like(time), np.ones_like(time)) for k in range(model.PATHS)}
    passing = {(k, side): np.zeros_like(time) for k in range(model.PATHS) for side in range(2)}
    for slot in range(count):
        k = slot % paths
        start = clock_edges[slot]
        code = 0 if start + delays[k, 0] < switch else 1
        first = clock_edges[slot - k] + delays[0, 0]
        inside = (time >= first + k * period) & (time < first + (k + 1) * period)
        output[inside] = slot_levels[code, k]
        if drop == (k, slot):
            continue
        on_p, on_d, off_d, off_p = delays[k] + np.array([start, start, start + period, start + period])
        gp, gd = gates[k]
        gates[k] = (np.maximum(gp, ramp(time, on_p, True) * ramp(time, off_p, False)),
                    np.minimum(gd, 1 - ramp(time, on_d, True) * ramp(time, off_d, False)))
        for side in range(2):
            on, off = side_edges[code, k, side] + np.array([start, start + period])
            passing[k, side] += currents[code, k, side] * ramp(time, on, True) * ramp(time, off, False)
    columns["v(outp)"] = output
    columns["v(outn)"] = np.zeros_like(time)
    for k in range(model.PATHS):
        columns[f"v(xdac.xslice{k}.gp)"] = VDD * gates[k][0]
        columns[f"v(xdac.xslice{k}.gd)"] = VDD * gates[k][1]
    for k in range(model.PATHS):
        for side, name in enumerate(model.SIDES):
            # the extracted pass devices have drain and source swapped, so their current reads negative
            columns[f"pass{k}{name}"] = -passing[k, side]
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), header=" ".join(names), comments="")


def nominal(paths=4):
    delays = np.tile(np.array([210e-12, 270e-12, 212e-12, 268e-12]), (model.PATHS, 1))
    delays[paths:] = 0
    return delays


@pytest.mark.parametrize("skewed", [1, 3])
def test_edges_come_back_with_their_skew(tmp_path, skewed):
    print(f"path {skewed} late by 1.5 ps on its pass-on edge")
    delays = nominal()
    delays[skewed, 0] += 1.5e-12
    write_edges(tmp_path / "edges4.dat", 4, delays)
    edges, _, _ = characterise.read_edges(tmp_path / "edges4.dat", 4, FS)
    assert np.allclose(edges, delays, atol=0.05e-12)


def test_side_edges_and_slot_means_come_back(tmp_path):
    print("side n of path 2 late by 3 ps at the second code, and a slot mean on each path")
    delays = nominal()
    side_edges = np.zeros((2, model.PATHS, 2, 2))
    side_edges[:, :, :, 0] = 240e-12
    side_edges[:, :, :, 1] = 230e-12 + 4e-12 * np.arange(model.PATHS)[None, :, None]
    side_edges[1, 2, 1, 0] += 3e-12
    currents = np.array([[[0.6e-3, 3.6e-3]] * 4, [[3.6e-3, 0.6e-3]] * 4])
    slot_levels = np.array([[-0.070, -0.072, -0.074, -0.076], [0.071, 0.073, 0.076, 0.078]])
    write_edges(tmp_path / "edges4.dat", 4, delays, side_edges=side_edges, currents=currents,
                slot_levels=slot_levels)
    _, found, means = characterise.read_edges(tmp_path / "edges4.dat", 4, FS)
    assert np.allclose(found, side_edges, atol=0.05e-12)
    assert np.allclose(means, slot_levels, atol=0.1e-3)


def test_path_in_another_slot_keeps_its_place(tmp_path):
    print("path 2 fires with path 0")
    delays = nominal(3)
    delays[2] -= 2 * PERIOD
    write_edges(tmp_path / "edges3.dat", 3, delays)
    edges, _, _ = characterise.read_edges(tmp_path / "edges3.dat", 3, FS)
    # one frame earlier or later is the same place in a periodic record
    frame = 3 * PERIOD
    difference = edges[2, 0] - delays[2, 0]
    assert difference - frame * round(difference / frame) == pytest.approx(0, abs=0.05e-12)
    assert abs(edges[2, 0] - edges[0, 0]) > 0.5 * PERIOD


@pytest.mark.parametrize("slot", [6, 14])
def test_missing_crossing_fails(tmp_path, slot):
    print(f"path 2 skips its window in slot {slot}, which is measured")
    delays = nominal()
    write_edges(tmp_path / "edges4.dat", 4, delays, drop=(2, slot))
    with pytest.raises(ValueError, match="crossings"):
        characterise.read_edges(tmp_path / "edges4.dat", 4, FS)


def test_side_without_current_fails(tmp_path):
    print("side p of path 3 carries nothing at the second code")
    currents = np.full((2, model.PATHS, 2), 2e-3)
    currents[1, 3, 0] = 0.0
    write_edges(tmp_path / "edges4.dat", 4, nominal(), currents=currents)
    with pytest.raises(ValueError, match="side p of path 3"):
        characterise.read_edges(tmp_path / "edges4.dat", 4, FS)


def test_unused_path_that_passes_fails(tmp_path):
    delays = nominal()
    write_edges(tmp_path / "edges3.dat", 4, delays)
    with pytest.raises(ValueError, match="passes"):
        characterise.read_edges(tmp_path / "edges3.dat", 3, FS)


def test_garbled_edge_file_fails(tmp_path):
    (tmp_path / "edges4.dat").write_text("time v(clk)\n0 0\n1e-12 nan\n")
    with pytest.raises(ValueError):
        characterise.read_edges(tmp_path / "edges4.dat", 4, FS)


def known_levels(r_set=24.9, r_clear=24.99, offset=1.5e-3):
    cells = np.array([1, 2, 4, 8, 8, 8, 8, 8, 8, 8]) * 63.5e-6 * (1 + 0.01 * np.sin(np.arange(10)))
    dac = model.Model(cells_a=cells[None, :], offset_v=np.array([offset]), r_empty=r_clear, r_full=r_set)
    return cells, dac.levels()[0]


def test_cells_come_back_from_the_sweep():
    cells, levels = known_levels()
    found, offset, polarity, residual = characterise.fit_cells(levels, 24.9, 24.99)
    assert np.allclose(found, cells, rtol=1e-6)
    assert offset == pytest.approx(1.5e-3, abs=1e-9)
    assert polarity == 1
    assert residual < 1e-4


def test_inverted_sweep_gives_negative_polarity():
    cells, levels = known_levels()
    found, _, polarity, _ = characterise.fit_cells(-levels, 24.9, 24.99)
    assert polarity == -1
    assert np.allclose(found, cells, rtol=1e-6)


def test_cells_come_back_from_the_fit_codes():
    cells, levels = known_levels()
    codes = np.array(sorted(characterise.FIT_CODES))
    found, offset, polarity, residual = characterise.fit_cells(levels[codes], 24.9, 24.99, codes)
    assert np.allclose(found, cells, rtol=1e-6)
    assert offset == pytest.approx(1.5e-3, abs=1e-9)
    assert residual < 1e-4


def test_fit_codes_without_an_end_fail():
    _, levels = known_levels()
    codes = np.array(sorted(characterise.FIT_CODES)[:-1])
    with pytest.raises(ValueError):
        characterise.fit_cells(levels[codes], 24.9, 24.99, codes)


def test_short_fit_sweep_fails(tmp_path):
    np.savetxt(tmp_path / "linearity0.dat", np.column_stack([np.arange(5), np.zeros(5)]))
    with pytest.raises(ValueError):
        characterise.read_fit_sweep(tmp_path / "linearity0.dat")


def test_dc_deck_sweeps_the_fit_codes():
    deck = characterise.dc_deck("header.lib", "netlist.spice")
    last = len(characterise.FIT_CODES) - 1
    for k in range(4):
        assert f"dc vindex{k} 0 {last} 1" in deck
        assert f"dc vcode{k}" not in deck
    assert deck.index("Xdac") < deck.index("Vindex0")
    assert deck.count("elk_dac.spice") == 1


def test_missing_sweep_point_fails():
    _, levels = known_levels()
    with pytest.raises(ValueError):
        characterise.fit_cells(levels[:-1], 24.9, 24.99)


def test_sweep_that_is_not_a_dac_fails():
    _, levels = known_levels()
    with pytest.raises(ValueError):
        characterise.fit_cells(levels[np.random.default_rng(5).permutation(64)], 24.9, 24.99)


def test_side_pole_comes_back():
    freq = np.logspace(7, 10, 61)
    resistance, capacitance = 24.95, 420e-15
    impedance = resistance / (1 + 2j * np.pi * freq * resistance * capacitance)
    found_r, tau = characterise.side_figures(freq, impedance)
    assert found_r == pytest.approx(resistance, rel=1e-3)
    assert tau == pytest.approx(resistance * capacitance, rel=1e-3)


def test_side_that_is_not_an_output_fails():
    freq = np.logspace(7, 10, 61)
    with pytest.raises(ValueError):
        characterise.side_figures(freq, np.full(61, 5e3 + 0j))


def write_characterisation(folder, polarity, r_p, r_n):
    """Every file that the three block runs leave, from a known model with dynamic terms."""
    cells = np.array([1, 2, 4, 8, 8, 8, 8, 8, 8, 8]) * 63.5e-6
    cells = cells * (1 + 0.01 * np.sin(np.arange(40).reshape(4, 10)))
    r_set, r_clear = (r_n, r_p) if polarity > 0 else (r_p, r_n)
    known = model.Model(cells_a=cells, offset_v=np.array([1e-3, -0.5e-3, 0.2e-3, 0.0]), polarity=polarity,
                        r_empty=r_clear, r_full=r_set, tau_s=15e-12)
    known.edges_s[4] = nominal()
    known.side_edges_s[4] = np.zeros((model.PATHS, 2, 2, 2))
    known.side_edges_s[4][:, :, :, 0] = 240e-12 + 1e-12 * np.arange(model.PATHS)[:, None, None]
    known.side_edges_s[4][:, :, 1, 1] = 20e-12 + 2e-12 * np.arange(model.PATHS)[:, None]
    known.side_edges_s[4][2, 1, 0, 1] = -5e-12
    known.dynamic_offset_v[4] = np.array([0.1e-3, -0.2e-3, 0.3e-3, 0.0])
    known.dynamic_gain[4] = np.array([0.005, -0.003, 0.008, 0.0])

    # DC sweeps of the held paths over the fit's codes, against the sweep index
    codes = list(characterise.FIT_CODES)
    for k, levels in enumerate(known.levels()):
        np.savetxt(folder / f"linearity{k}.dat", np.column_stack([np.arange(len(codes)), levels[codes]]))

    # each side's impedance, one pole of 15 ps, and the noise as a density in V/rtHz
    freq = np.logspace(7, np.log10(20e9), 81)
    for name, resistance in (("p", r_p), ("n", r_n)):
        impedance = resistance / (1 + 2j * np.pi * freq * 15e-12)
        np.savetxt(folder / f"impedance{name}.dat", np.column_stack([freq, impedance.real, impedance.imag]))
    np.savetxt(folder / "noise.dat", np.column_stack([freq, np.full_like(freq, 1.1e-9)]))

    # edge run: each side's edges and current at the two codes, and the slot means
    set_current, clear_current = known.side_currents()
    set_side = 1 if polarity > 0 else 0
    side_edges = np.zeros((2, model.PATHS, 2, 2))
    currents = np.zeros((2, model.PATHS, 2))
    for f, code in enumerate(characterise.EDGE_CODES):
        for k in range(model.PATHS):
            for side in range(2):
                current = (set_current if side == set_side else clear_current)[k, code]
                share = current / np.sum(cells[k])
                side_edges[f, k, side] = known.side_edges_s[4][k, side, :, 0] + known.side_edges_s[4][k, side, :, 1] * share
                currents[f, k, side] = current + 135e-6
    slot_levels = np.array([model.slot_means(known, [code] * 4, 4, FS) for code in characterise.EDGE_CODES])
    write_edges(folder / "edges4.dat", 4, nominal(), side_edges=side_edges, currents=currents,
                slot_levels=slot_levels)
    return known


@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_model_comes_back_from_its_files(tmp_path, polarity):
    print(f"polarity {polarity:+.0f}, side p 24.7 ohm, side n 25.2 ohm, dynamic terms on three paths")
    known = write_characterisation(tmp_path, polarity, 24.7, 25.2)
    dac, residuals = characterise.build(tmp_path, [(4, FS)])
    characterise.describe(dac, residuals, [(4, FS)])
    assert dac.polarity == polarity
    assert dac.r_full == pytest.approx(known.r_full, rel=1e-3)
    assert dac.r_empty == pytest.approx(known.r_empty, rel=1e-3)
    assert dac.tau_s == pytest.approx(15e-12, rel=0.02)
    assert np.allclose(dac.noise_v2_hz, 1.1e-9 ** 2)
    assert np.allclose(dac.cells_a, known.cells_a, rtol=1e-5)
    assert np.allclose(dac.edges_s[4], known.edges_s[4], atol=0.05e-12)
    assert np.allclose(dac.side_edges_s[4], known.side_edges_s[4], atol=0.1e-12)
    assert np.allclose(dac.dynamic_offset_v[4], known.dynamic_offset_v[4], atol=0.02e-3)
    assert np.allclose(dac.dynamic_gain[4], known.dynamic_gain[4], atol=0.0005)


def test_model_without_an_edge_run_fails(tmp_path):
    print("characterisation folder without its edge run")
    write_characterisation(tmp_path, 1.0, 25.0, 25.0)
    (tmp_path / "edges4.dat").unlink()
    with pytest.raises(OSError):
        characterise.build(tmp_path, [(4, FS)])
