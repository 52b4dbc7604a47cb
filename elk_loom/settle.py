"""Slot-end settling against the held levels"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import patterns, slots

PATHS = 4
FS_MHZ = 1880.0
FULL_SCALE = 63
STATIC_COLUMNS = ("path", "code", "level")


def slot_levels(record, paths, fs_mhz, sequence):
    found = slots.played_slots(record, fs_mhz, paths)
    slots.require_paths(found, paths)
    slots.require_clean(found)
    return [(s.path, sequence[s.sample % len(sequence)], s.level) for s in found if s.sample >= 0]


def read_static(path):
    """Held level of each path and code, from the operating points in hold mode."""
    path = Path(path)
    lines = [line.replace(",", " ").split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no levels")
    names = lines[0]
    missing = [n for n in STATIC_COLUMNS if n not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    column = {n: names.index(n) for n in STATIC_COLUMNS}
    levels = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            held, code, level = (float(fields[column[n]]) for n in STATIC_COLUMNS)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if held not in range(PATHS) or code not in range(FULL_SCALE + 1) or not np.isfinite(level):
            raise ValueError(f"{path}:{number}: path {held:g}, code {code:g}, level {level:g}")
        held, code = int(held), int(code)
        if (held, code) in levels:
            raise ValueError(f"{path}:{number}: path {held} at code {code} twice")
        levels[(held, code)] = level
    return levels


def path_lsb(static, path):
    """LSB of a held path, from its end codes or else the slope through its levels."""
    if (path, 0) in static and (path, FULL_SCALE) in static:
        return (static[(path, FULL_SCALE)] - static[(path, 0)]) / FULL_SCALE
    codes = sorted(code for held, code in static if held == path)
    if len(codes) < 2:
        raise ValueError(f"path {path} is held at {len(codes)} code, two are needed for its LSB")
    slope, _ = np.polyfit(codes, [static[(path, code)] for code in codes], 1)
    return slope


def settle_error(fast, static, sequence, paths=PATHS):
    """Worst slot-end error of each path against its held level, in LSB."""
    played = defaultdict(set)
    for path, code, _ in fast:
        played[path].add(code)
    for path in range(paths):
        lacking = sorted(set(sequence) - played[path])
        if lacking:
            raise ValueError(f"path {path} plays no code {lacking} of the pattern at full rate")
        for code in played[path]:
            if (path, code) not in static:
                raise ValueError(f"no static level of path {path} at code {code}")
    lsb = {path: path_lsb(static, path) for path in range(paths)}
    worst = defaultdict(float)
    for path, code, level in fast:
        worst[path] = max(worst[path], abs(level - static[(path, code)]) / abs(lsb[path]))
    return worst


def main(folder):
    sequence = patterns.sequence("settle")
    print(f"judging N={PATHS} at {FS_MHZ:g} MS/s against the held levels")
    static = read_static(Path(folder) / "settle_static.dat")
    fast = slot_levels(slots.read_record(Path(folder) / "settle_fast.dat"), PATHS, FS_MHZ, sequence)
    if len(fast) < 4 * PATHS:
        raise ValueError(f"only {len(fast)} slots at full rate")
    worst = settle_error(fast, static, sequence)
    for path in sorted(worst):
        print(f"path{path}_error_lsb = {worst[path]:.4f}")
    print(f"slots = {len(fast)}")
    print(f"error_lsb = {max(worst.values()):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
