"""Behavioural model of the interleaved DAC"""

from dataclasses import dataclass, field

import numpy as np

from . import plan, spectrum

BITS = 6
CELLS = 10
PATHS = 4
POINTS = 16
CHANNEL_MHZ = plan.CHANNEL_WIDTH_MHZ
LEVEL_DB = -1.0
SLOTS = 6144
HARMONIC_ORDER = 64

# half-steps of a pass window: pass line up, dump line down, then dump up, pass down
EDGE_NAMES = ("gp_rise", "gd_fall", "gd_rise", "gp_fall")
EDGE_WEIGHTS = np.array([0.5, 0.5, -0.5, -0.5])
SIDES = ("p", "n")


def cell_bits(code):
    """Cells switched to the set side: three binary, then seven thermometer."""
    code = int(code)
    return np.array([(code >> b) & 1 for b in range(3)] + [int((code >> 3) > j) for j in range(7)])


BIT_TABLE = np.array([cell_bits(c) for c in range(1 << BITS)], dtype=float)


@dataclass
class Model:
    """One DAC at one corner and seed.

    cells_a[k, j]  current of cell j of path k (A)
    offset_v[k]    output of path k not carried by its cells (V)
    polarity       +1 when a set cell raises v(outp) - v(outn), so the set cells feed side n
    r_empty, r_full  resistance of one output side with no and with full-scale current (ohm)
    tau_s          output time constant (s)
    edges_s[N][k]  gp rise, gd fall, gd rise and gp fall of path k after its clock edge (s)
    side_edges_s[N][k, side, edge]  on and off edge of the current of side p or n of path k
                   after its clock edge, as (s at no current, s per full scale of the path)
    dynamic_offset_v[N][k], dynamic_gain[N][k]  what path k's slot delivers beyond its
                   DC level and edges: offset + gain * level
    noise_freq_hz, noise_v2_hz  output noise density (V^2/Hz), an estimate from .noise
    """
    cells_a: np.ndarray
    offset_v: np.ndarray
    polarity: float = 1.0
    r_empty: float = 25.0
    r_full: float = 25.0
    tau_s: float = 0.0
    edges_s: dict = field(default_factory=dict)
    side_edges_s: dict = field(default_factory=dict)
    dynamic_offset_v: dict = field(default_factory=dict)
    dynamic_gain: dict = field(default_factory=dict)
    noise_freq_hz: np.ndarray = field(default_factory=lambda: np.array([0.0, 1e12]))
    noise_v2_hz: np.ndarray = field(default_factory=lambda: np.zeros(2))
    bits: int = BITS

    def side_resistance(self, current):
        """Load of one side, its conductance moving with the current that the side carries."""
        full_scale = np.sum(self.cells_a, axis=-1, keepdims=True)
        share = current / full_scale
        conductance = 1 / self.r_empty + share * (1 / self.r_full - 1 / self.r_empty)
        return 1 / conductance

    def side_currents(self):
        """Current of the set and the clear side of every path at every code (A), each (paths, codes)."""
        set_current = (BIT_TABLE @ self.cells_a.T).T
        return set_current, np.sum(self.cells_a, axis=1, keepdims=True) - set_current

    def side_levels(self):
        """Part of the output that the set and the clear side carry (V), each (paths, codes)."""
        set_current, clear_current = self.side_currents()
        set_level = self.polarity * self.side_resistance(set_current) * set_current
        clear_level = -self.polarity * self.side_resistance(clear_current) * clear_current
        return set_level, clear_level

    def levels(self):
        """Output of every path at every code (V), shape (paths, codes)."""
        set_level, clear_level = self.side_levels()
        return set_level + clear_level + self.offset_v[:, None]

    def side_edges(self, paths, side, current):
        """On and off edge of one side of every slot's path at its current (s), each (slots,).

        current holds one value a slot, the slots played by the paths in turn."""
        slots = len(current)
        path = np.arange(slots) % paths
        share = current / np.sum(self.cells_a, axis=1)[path]
        table = self.side_edges_s[paths][path, side]                     # (slots, edge, term)
        return table[:, 0, 0] + table[:, 0, 1] * share, table[:, 1, 0] + table[:, 1, 1] * share

    def noise_density(self, freq_hz):
        return float(np.interp(freq_hz, self.noise_freq_hz, self.noise_v2_hz))


def ideal(bits=BITS, modes=plan.MODES, unit_a=4e-3 / 63):
    """A DAC with no error: equal units, one polarity, edges on the clock."""
    weights = np.array([1, 2, 4] + [8] * 7, dtype=float)
    cells = np.tile(weights * unit_a, (PATHS, 1))

    # coarser DAC: the lowest binary cells are left out
    cells[:, :BITS - bits] = 0.0
    model = Model(cells_a=cells, offset_v=np.zeros(PATHS), bits=bits)
    for paths, _ in modes:
        model.edges_s[paths] = np.zeros((PATHS, 4))
        model.side_edges_s[paths] = np.zeros((PATHS, 2, 2, 2))
        model.dynamic_offset_v[paths] = np.zeros(PATHS)
        model.dynamic_gain[paths] = np.zeros(PATHS)
    return model


def step_area(time, tau):
    """Integral of the unit step response through the pole from 0 to time."""
    time = np.maximum(time, 0.0)
    if tau <= 0:
        return time
    return time + tau * np.expm1(-time / tau)


def record(model, codes, paths, fs_mhz, points=POINTS, start_s=0.0):
    """Mean output over each of points bins a slot, each slot n played by path n mod paths.

    Each side of a slot's path carries its current to the output from its on
    edge to its off edge, each edge set by the current that the side carries.
    The offset and the dynamic terms switch in and out in four half-steps at the
    path's line crossings. All of it passes the output pole, and each bin takes
    the mean over its width. The bins start start_s after the clock edge of
    slot 0, and the record is periodic."""
    codes = np.asarray(codes, dtype=int)
    slots = len(codes)
    period = 1e-6 / fs_mhz
    width = period / points
    path = np.arange(slots) % paths

    # Levels and currents of every slot
    set_level, clear_level = (level[path, codes] for level in model.side_levels())
    set_current, clear_current = (current[path, codes] for current in model.side_currents())
    static = set_level + clear_level + model.offset_v[path]
    rest = (model.offset_v[path] + model.dynamic_offset_v[paths][path]
            + model.dynamic_gain[paths][path] * static)

    # Edges of every slot after its own clock edge
    set_side = 1 if model.polarity > 0 else 0
    set_on, set_off = model.side_edges(paths, set_side, set_current)
    clear_on, clear_off = model.side_edges(paths, 1 - set_side, clear_current)
    lines = model.edges_s[paths][path]
    edges = np.column_stack([set_on, set_off, clear_on, clear_off, lines])
    if np.any(np.abs(edges) + 10 * model.tau_s > paths * period):
        raise ValueError("an edge lies a frame or more from its clock edge")
    parts = [
        (set_level, np.column_stack([set_on, set_off + period]), np.array([1.0, -1.0])),
        (clear_level, np.column_stack([clear_on, clear_off + period]), np.array([1.0, -1.0])),
        (rest, lines + np.array([0, 0, period, period]), EDGE_WEIGHTS),
    ]

    # Bins around each slot, a frame either side
    offsets = np.arange(-paths * points, (paths + 1) * points)
    bounds = start_s + np.append(offsets, offsets[-1] + 1) * width
    output = np.zeros(slots * points)
    index = (np.arange(slots)[:, None] * points + offsets[None, :]) % (slots * points)
    for level, delays, weights in parts:
        areas = step_area(bounds[None, None, :] - delays[:, :, None], model.tau_s)
        shape = np.einsum("e,sel->sl", weights, np.diff(areas, axis=-1)) / width
        np.add.at(output, index, level[:, None] * shape)
    return output


def slot_means(model, codes, paths, fs_mhz):
    """Mean output over each path's slot, each path holding its own static code.

    A slot runs for one period from path 0's pass line crossing, as the tone
    bench reads it."""
    codes = np.asarray(codes, dtype=int)
    return record(model, codes[:paths], paths, fs_mhz, points=1, start_s=model.edges_s[paths][0, 0])


def tone_codes(slots, cycles, level_db=LEVEL_DB, phase=0.0, bits=BITS):
    """A coherent sine of six-bit codes."""
    full = (1 << BITS) - 1
    amplitude = full / 2 * 10 ** (level_db / 20)
    n = np.arange(slots)
    return np.round(full / 2 + amplitude * np.sin(2 * np.pi * cycles * n / slots + phase)).astype(int)


def coherent_bin(centre_mhz, fs_mhz, slots):
    """The bin nearest the centre that shares no factor with the record."""
    target = centre_mhz * slots / fs_mhz
    for distance in range(slots):
        for candidate in (int(np.floor(target)) - distance, int(np.ceil(target)) + distance):
            if 0 < candidate < slots // 2 and np.gcd(candidate, slots) == 1:
                return candidate
    raise ValueError(f"no coherent bin near {centre_mhz} MHz")


def zoh_transfer(freq_mhz, fs_mhz, points=POINTS):
    """Zero-order hold of one slot in a record of points bins a slot.

    The bins tile the slot, so the mean of an ideal hold over each bin is the
    held code, exactly as a point sample inside it was. The record of an ideal
    hold is therefore the code repeated points times, whichever way it is taken."""
    x = np.pi * freq_mhz / (fs_mhz * points)
    return abs(np.sin(points * x) / (points * np.sin(x)))


def in_channel(model, result, centre_bin, slots, fs_mhz, points=POINTS):
    """SNDR in the channel around the carrier, and its parts (V^2).

    error: the DAC's own error in the channel, from the error record
    quantisation: the codes' quantisation noise taken as white, through the hold
    noise: the thermal noise density at the carrier over the channel"""
    freqs = result["freqs"]
    centre_mhz = freqs[centre_bin]
    inside = np.abs(freqs - centre_mhz) <= CHANNEL_MHZ / 2
    inside[centre_bin] = False
    error = float(np.sum(2 * np.abs(result["error"][inside]) ** 2))
    signal = float(2 * abs(result["spectrum"][centre_bin]) ** 2)
    step = float(1 << (BITS - model.bits))
    share = CHANNEL_MHZ / (fs_mhz / 2)
    quantisation = (result["gain"] * step) ** 2 / 12 * share * zoh_transfer(centre_mhz, fs_mhz, points) ** 2
    noise = model.noise_density(centre_mhz * 1e6) * CHANNEL_MHZ * 1e6
    return {
        "sndr_db": 10 * np.log10(signal / (error + quantisation + noise)),
        "signal": signal, "error": error, "quantisation": quantisation, "noise": noise,
    }


def channel(model, centre_mhz, slots=SLOTS, points=POINTS):
    """Spurs, measured clearance and in-channel SNDR of a -1 dBFS tone at one channel centre."""
    paths, fs_mhz = plan.mode_for(centre_mhz)
    centre_bin = coherent_bin(centre_mhz, fs_mhz, slots)
    codes = tone_codes(slots, centre_bin)
    output = record(model, codes, paths, fs_mhz, points)
    result = spectrum.analyse(output, codes, fs_mhz, paths, centre_bin, points, max_order=HARMONIC_ORDER)
    clearance, tone = spectrum.measured_clearance(result, HARMONIC_ORDER)

    # The in-channel parts replace the error spectrum by its power in the channel.
    result.update(in_channel(model, result, centre_bin, slots, fs_mhz, points))
    result.update(paths=paths, fs_mhz=fs_mhz, centre_mhz=centre_mhz,
                  interleave_clearance_mhz=clearance, largest_tone=tone)
    return result
