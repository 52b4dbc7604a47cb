"""Static linearity of the held paths"""

import os
import sys
from pathlib import Path

import numpy as np

CODES = 64


def read_sweep(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (CODES, 2):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]}, expected {CODES} of 2")
    if not np.allclose(data[:, 0], np.arange(CODES)):
        raise ValueError(f"{path}: sweep is not codes 0 to {CODES - 1}")
    if not np.all(np.isfinite(data[:, 1])):
        raise ValueError(f"{path}: non-finite level")
    return data[:, 1]


def inl_dnl(levels):
    """Endpoint INL and DNL in LSB."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("no output step between the end codes")
    ideal = levels[0] + lsb * np.arange(len(levels))
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), lsb


def main(folder):
    worst_inl = worst_dnl = 0.0
    for path in range(4):
        inl, dnl, lsb = inl_dnl(read_sweep(Path(folder) / f"linearity{path}.dat"))
        print(f"path{path}_inl_lsb = {inl:.4f}")
        print(f"path{path}_dnl_lsb = {dnl:.4f}")
        print(f"path{path}_lsb_mv = {lsb * 1e3:.4f}")
        worst_inl, worst_dnl = max(worst_inl, inl), max(worst_dnl, dnl)
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
