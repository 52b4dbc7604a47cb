"""Whole-circuit function in every mode"""

import os
import sys
from pathlib import Path

import numpy as np

from . import patterns, plan, slots

LINE_OHM = 50.0
REFERENCE_MA = 2.0
FULL_SCALE = 63
NOMINAL_MA = 4.0
MIN_SLOTS = 20
MIN_FIT = 8

REQUIRED = slots.REQUIRED + ("ref",) + slots.SWITCHES


def thermometer_falls(found, sequence, paths):
    """Thermometer bits of each path that fall between two of its judged slots."""
    falls = {path: set() for path in range(paths)}
    played = {(s.path, s.sample): sequence[s.sample % len(sequence)] for s in found if s.sample >= 0}
    for (path, sample), code in played.items():
        before = played.get((path, sample - paths))
        if before is not None:
            falls[path].update(range(code >> 3, before >> 3))
    return falls


def code_margin(found, edges, path, release):
    """Least time from the last switch edge to each window opening of one path (s)."""
    margins = []
    previous = release
    for slot in (s for s in found if s.path == path):
        before = edges[(edges > previous) & (edges <= slot.start)]
        if len(before):
            margins.append(slot.start - before[-1])
        previous = slot.start
    return min(margins) if margins else None


def judge_mode(record, paths, fs_mhz, sequence):
    period = 1e-6 / fs_mhz
    found, release = slots.find_slots(record, period, paths)
    slots.assign_samples(found, record, period, paths, release)
    slots.require_paths(found, paths)

    # switch edges of a path inside its own window
    margins = []
    for path in range(paths):
        edges = slots.switch_edges(record, path)
        for slot in found:
            if slot.path == path and not slot.fault:
                inside = edges[(edges > slot.start) & (edges < slot.end)]
                if len(inside):
                    slot.fault = f"switch edge {(inside[0] - slot.start) * 1e12:.0f} ps into its window"
        margin = code_margin(found, edges, path, release)
        if margin is None:
            raise ValueError(f"N={paths}: path {path} shows no switch edge ahead of its windows")
        margins.append(margin)

    # Faulty slots count as full-scale errors, so a mode with many of them
    # still gives a figure while its clean slots can carry the fit.
    judged = [s for s in found if s.fault or s.sample >= 0]
    clean = [s for s in judged if not s.fault]
    if len(judged) < MIN_SLOTS or len(clean) < MIN_FIT:
        raise ValueError(f"N={paths}: {len(clean)} clean slots of {len(judged)}, "
                         f"at least {MIN_FIT} clean of {MIN_SLOTS} needed")

    # every thermometer bit falls on every path
    falls = thermometer_falls(found, sequence, paths)
    for path, bits in falls.items():
        missing = sorted(set(range(patterns.THERMOMETER)) - bits)
        if missing:
            raise ValueError(f"N={paths}: thermometer bits {missing} of path {path} never fall in the record")

    # best-fit line through the clean slots
    codes = np.array([sequence[s.sample % len(sequence)] for s in clean], dtype=float)
    levels = np.array([s.level for s in clean])
    slope, offset = np.polyfit(codes, levels, 1)
    errors = np.abs(levels - (slope * codes + offset)) / abs(slope)

    # full scale in the known loads
    load_ohm = np.median(record["ref"]) / (REFERENCE_MA * 1e-3)
    parallel = 1.0 / (1.0 / LINE_OHM + 1.0 / load_ohm)
    fullscale_ma = FULL_SCALE * slope / (2 * parallel) * 1e3
    faults = [s for s in judged if s.fault]
    worst = FULL_SCALE if faults else float(np.max(errors))
    return {
        "error_lsb": worst,
        "fit_error_lsb": float(np.max(errors)),
        "fullscale_ma": fullscale_ma,
        "code_margin_ps": min(margins) * 1e12,
        "load_ohm": load_ohm,
        "slots": len(judged),
        "faults": faults,
    }


def worst_of(results):
    """Worst figures over the modes."""
    return {
        "error_lsb": max(r["error_lsb"] for r in results.values()),
        "fullscale_ma": max((r["fullscale_ma"] for r in results.values()), key=lambda v: abs(v - NOMINAL_MA)),
        "code_margin_ps": min(r["code_margin_ps"] for r in results.values()),
    }


def main(folder):
    sequence = patterns.sequence("func")
    results = {}
    for paths, fs_mhz in plan.MODES:
        print(f"judging N={paths} at {fs_mhz:g} MS/s")
        record = slots.read_record(Path(folder) / f"func_n{paths}.dat", REQUIRED)
        result = judge_mode(record, paths, fs_mhz, sequence)
        for fault in result["faults"][:10]:
            print(f"  path {fault.path} at {fault.start * 1e9:.3f} ns: {fault.fault}")
        print(f"n{paths}_error_lsb = {result['error_lsb']:.4f}")
        print(f"n{paths}_fit_error_lsb = {result['fit_error_lsb']:.4f}")
        print(f"n{paths}_fullscale_ma = {result['fullscale_ma']:.4f}")
        print(f"n{paths}_code_margin_ps = {result['code_margin_ps']:.1f}")
        print(f"n{paths}_slots = {result['slots']}")
        print(f"n{paths}_faults = {len(result['faults'])}")
        results[paths] = result
    worst = worst_of(results)
    print(f"load_ohm = {results[4]['load_ohm']:.3f}")
    print(f"error_lsb = {worst['error_lsb']:.4f}")
    print(f"fullscale_ma = {worst['fullscale_ma']:.4f}")
    print(f"code_margin_ps = {worst['code_margin_ps']:.1f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
