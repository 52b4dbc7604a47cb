"""Slot-end settling against the static levels"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import patterns, slots

PATHS = 4
FS_MHZ = 1880.0
SLOW_DIVIDE = 4
FULL_SCALE = 63


def slot_levels(record, paths, fs_mhz, sequence):
    found = slots.played_slots(record, fs_mhz, paths)
    slots.require_clean(found)
    return [(s.path, sequence[s.sample % len(sequence)], s.level) for s in found if s.sample >= 0]


def static_levels(levels):
    grouped = defaultdict(list)
    for path, code, level in levels:
        grouped[(path, code)].append(level)
    return {key: float(np.median(values)) for key, values in grouped.items()}


def settle_error(fast, slow, paths=PATHS):
    reference = static_levels(slow)
    codes = sorted({code for _, code, _ in fast})
    for path in range(paths):
        for code in codes:
            if (path, code) not in reference:
                raise ValueError(f"no static level of path {path} at code {code}")
    if not {0, FULL_SCALE} <= set(codes):
        raise ValueError("the pattern must hold both full-scale codes")
    worst = defaultdict(float)
    for path, code, level in fast:
        lsb = (reference[(path, FULL_SCALE)] - reference[(path, 0)]) / FULL_SCALE
        worst[path] = max(worst[path], abs(level - reference[(path, code)]) / abs(lsb))
    return worst


def main(folder):
    sequence = patterns.sequence("settle")
    print(f"judging N={PATHS} at {FS_MHZ:g} MS/s against 1/{SLOW_DIVIDE} of the rate")
    fast = slot_levels(slots.read_record(Path(folder) / "settle_fast.dat"), PATHS, FS_MHZ, sequence)
    slow = slot_levels(slots.read_record(Path(folder) / "settle_slow.dat"), PATHS,
                       FS_MHZ / SLOW_DIVIDE, sequence)
    if len(fast) < 4 * PATHS:
        raise ValueError(f"only {len(fast)} slots at full rate")
    worst = settle_error(fast, slow)
    for path in sorted(worst):
        print(f"path{path}_error_lsb = {worst[path]:.4f}")
    print(f"slots = {len(fast)}")
    print(f"error_lsb = {max(worst.values()):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
