"""Whole-circuit function in every mode"""

import os
import sys
from pathlib import Path

import numpy as np

from . import patterns, plan, slots

LINE_OHM = 50.0
REFERENCE_MA = 2.0
FULL_SCALE = 63
MIN_SLOTS = 20
MIN_FIT = 8


def judge_mode(record, paths, fs_mhz, sequence):
    found = slots.played_slots(record, fs_mhz, paths)

    # code edges of a path inside its own slot
    for path in range(paths):
        edges = slots.code_edges(record, path)
        for slot in found:
            if slot.path == path and not slot.fault:
                inside = edges[(edges > slot.start) & (edges < slot.end)]
                if len(inside):
                    slot.fault = f"code edge {(inside[0] - slot.start) * 1e12:.0f} ps into its slot"

    # Faulty slots count as full-scale errors, so a mode with many of them
    # still gives a figure while its clean slots can carry the fit.
    judged = [s for s in found if s.fault or s.sample >= 0]
    clean = [s for s in judged if not s.fault]
    if len(judged) < MIN_SLOTS or len(clean) < MIN_FIT:
        raise ValueError(f"N={paths}: {len(clean)} clean slots of {len(judged)}, "
                         f"at least {MIN_FIT} clean of {MIN_SLOTS} needed")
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
        "load_ohm": load_ohm,
        "slots": len(judged),
        "faults": faults,
    }


def main(folder):
    sequence = patterns.sequence("func")
    results = {}
    for paths, fs_mhz in plan.MODES:
        print(f"judging N={paths} at {fs_mhz:g} MS/s")
        record = slots.read_record(Path(folder) / f"func_n{paths}.dat")
        result = judge_mode(record, paths, fs_mhz, sequence)
        for fault in result["faults"][:10]:
            print(f"  path {fault.path} at {fault.start * 1e9:.3f} ns: {fault.fault}")
        print(f"n{paths}_error_lsb = {result['error_lsb']:.4f}")
        print(f"n{paths}_fit_error_lsb = {result['fit_error_lsb']:.4f}")
        print(f"n{paths}_fullscale_ma = {result['fullscale_ma']:.4f}")
        print(f"n{paths}_slots = {result['slots']}")
        print(f"n{paths}_faults = {len(result['faults'])}")
        results[paths] = result
    print(f"load_ohm = {results[4]['load_ohm']:.3f}")
    print(f"error_lsb = {max(r['error_lsb'] for r in results.values()):.4f}")
    fullscale = max((r["fullscale_ma"] for r in results.values()), key=lambda v: abs(v - 4.0))
    print(f"fullscale_ma = {fullscale:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
