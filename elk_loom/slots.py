"""Slots of a whole-circuit transient"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("time", "out", "gp0", "gp1", "gp2", "gp3", "frame", "rst", "vsup")
SWITCHES = tuple(f"{side}{path}{cell}" for path in range(4) for cell in range(10) for side in ("xp", "xn"))

# The sample N*j+k written on frame edge j plays in the slot of path k that
# starts N + k + PLAY_LAG_SLOTS slots after that edge.
PLAY_LAG_SLOTS = 1.5


@dataclass
class Slot:
    path: int
    start: float
    end: float
    level: float = float("nan")
    sample: int = -1          # index into the pattern, -1 before the pipeline fills
    fault: str = ""


def read_record(path, required=REQUIRED):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    missing = [n for n in required if n not in names]
    if missing:
        more = f" and {len(missing) - 6} more" if len(missing) > 6 else ""
        raise ValueError(f"{path}: no column {', '.join(missing[:6])}{more}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise ValueError(f"{path}: {data.shape} does not match its {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(time, signal, threshold, rising=True):
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def bin_means(time, signal, edges):
    """Mean of a piecewise-linear record over each interval between edges.

    The record's own time points carry it, so an edge shift finer than the
    intervals still moves the means."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("intervals reach outside the record")

    # integral from the record's start to every edge, exact for straight segments
    area = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))])
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    at_edge = np.interp(edges, time, signal)
    partial = 0.5 * (signal[index] + at_edge) * (edges - time[index])
    return np.diff(area[index] + partial) / np.diff(edges)


def find_slots(record, period, paths, end_margin=0.05):
    """Pass windows of every path after reset, with the output just before each slot ends.

    A slot ends one period after its own pass-on edge, and its level is read
    end_margin of a period before that. The pass gate itself may stay high
    into the next slot, because the next path turns on before this one turns
    off, but at the reading only this path may pass."""
    time = record["time"]
    half = 0.5 * np.median(record["vsup"])
    release = crossings(time, record["rst"], half, rising=True)
    if len(release) != 1:
        raise ValueError(f"reset is released {len(release)} times")
    slots = []
    for path in range(4):
        gate = record[f"gp{path}"]
        ons = crossings(time, gate, half, rising=True)
        offs = crossings(time, gate, half, rising=False)
        if path >= paths:
            if len(ons):
                slots.append(Slot(path, ons[0], ons[0], fault="unused path passes"))
            continue
        for on in ons[ons > release[0]]:
            later = offs[offs > on]
            if not len(later):
                break
            slot = Slot(path, on, later[0])
            if slot.end - slot.start > 2 * period:
                slot.fault = f"pass window {(slot.end - slot.start) * 1e12:.0f} ps, over two slots"
            slot.level = float(np.interp(slot.start + (1 - end_margin) * period, time, record["out"]))
            slots.append(slot)
    slots.sort(key=lambda s: s.start)

    # one path at a time, mid-slot and at the reading
    for slot in slots:
        for instant in (slot.start + 0.5 * period, slot.start + (1 - end_margin) * period):
            high = [p for p in range(4) if np.interp(instant, time, record[f"gp{p}"]) > half]
            if high != [slot.path] and not slot.fault:
                slot.fault = f"paths {high} pass {(instant - slot.start) * 1e12:.0f} ps into the slot"

    # no slot missing between two that pass
    for before, slot in zip(slots, slots[1:]):
        gap = slot.start - before.start
        if gap > 1.5 * period and not slot.fault:
            slot.fault = f"no path passes for {(gap - period) * 1e12:.0f} ps before this slot"
    return slots, release[0]


def assign_samples(slots, record, period, paths, release):
    """Pattern index of each slot from the frame edge that wrote it."""
    half = 0.5 * np.median(record["vsup"])
    edges = crossings(record["time"], record["frame"], half, rising=True)
    edges = edges[edges > release]
    if not len(edges):
        raise ValueError("no frame edge after reset")
    for slot in slots:
        if slot.fault:
            continue
        target = slot.start - (paths + slot.path + PLAY_LAG_SLOTS) * period
        if target < edges[0] - 0.5 * period:
            continue
        nearest = int(np.argmin(np.abs(edges - target)))
        if abs(edges[nearest] - target) > 0.5 * period:
            slot.fault = "no frame edge where its sample was written"
            continue
        slot.sample = paths * nearest + slot.path
    return edges


def played_slots(record, fs_mhz, paths):
    """Slots after reset, each with the pattern index it plays."""
    period = 1e-6 / fs_mhz
    found, release = find_slots(record, period, paths)
    assign_samples(found, record, period, paths, release)
    return found


def require_clean(found):
    faults = [s for s in found if s.fault]
    if faults:
        first = faults[0]
        raise ValueError(f"{len(faults)} faulty slots, first: path {first.path}, {first.fault}")


def require_paths(found, paths):
    """Every active path must pass in slots of its own."""
    for path in range(paths):
        if not any(s.path == path for s in found):
            raise ValueError(f"N={paths}: path {path} shows no slot of its own")


def switch_edges(record, path):
    """Crossings of half supply at the switch gates of every cell of one path."""
    half = 0.5 * np.median(record["vsup"])
    names = [n for n in SWITCHES if n[2] == str(path)]
    missing = [n for n in names if n not in record]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    edges = [crossings(record["time"], record[n], half, rising=r) for n in names for r in (True, False)]
    return np.sort(np.concatenate(edges))
