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


def write_edges(path, paths, delays, drop=None):
    """Clock, gp and gd of every path; delays[k] are the four edges after its slot's clock edge."""
    frames = characterise.FRAMES + 2
    time = np.arange(0, frames * paths * PERIOD + 0.6 * PERIOD, 1e-12)
    clock_edges = CLOCK_DELAY + PERIOD * np.arange(frames * paths + 1)
    clock = np.zeros_like(time)
    for t in clock_edges:
        clock = np.maximum(clock, ramp(time, t, True) * ramp(time, t + PERIOD / 2, False))
    columns = {"time": time, "v(clk)": VDD * clock, "v(vdd)": np.full_like(time, VDD)}
    for k in range(model.PATHS):
        gp = np.zeros_like(time)
        gd = np.ones_like(time)
        if k < paths:
            for frame in range(frames):
                if drop == (k, frame):
                    continue
                start = clock_edges[frame * paths + k]
                on_p, on_d, off_d, off_p = delays[k] + np.array([start, start, start + PERIOD, start + PERIOD])
                gp = np.maximum(gp, ramp(time, on_p, True) * ramp(time, off_p, False))
                gd = np.minimum(gd, 1 - ramp(time, on_d, True) * ramp(time, off_d, False))
        columns[f"v(xdac.xslice{k}.gp)"] = VDD * gp
        columns[f"v(xdac.xslice{k}.gd)"] = VDD * gd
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
    edges = characterise.read_edges(tmp_path / "edges4.dat", 4, FS)
    assert np.allclose(edges, delays, atol=0.05e-12)


def test_path_in_another_slot_keeps_its_place(tmp_path):
    print("path 2 fires with path 0")
    delays = nominal(3)
    delays[2] -= 2 * PERIOD
    write_edges(tmp_path / "edges3.dat", 3, delays)
    edges = characterise.read_edges(tmp_path / "edges3.dat", 3, FS)
    # one frame earlier or later is the same place in a periodic record
    frame = 3 * PERIOD
    difference = edges[2, 0] - delays[2, 0]
    assert difference - frame * round(difference / frame) == pytest.approx(0, abs=0.05e-12)
    assert abs(edges[2, 0] - edges[0, 0]) > 0.5 * PERIOD


def test_missing_crossing_fails(tmp_path):
    delays = nominal()
    write_edges(tmp_path / "edges4.dat", 4, delays, drop=(2, characterise.FRAMES + 1))
    with pytest.raises(ValueError, match="crossings"):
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
