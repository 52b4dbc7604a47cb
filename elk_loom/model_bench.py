"""Model over every channel centre of the plan"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import characterise, model, plan, spectrum

NAMED = (666.0, 474.0)
SPUR_FLOOR_DBC = -90.0


def print_channel(result, out=print):
    """Spur table and in-channel SNDR of one channel."""
    out(f"model at {result['centre_mhz']:g} MHz: N={result['paths']}, fs {result['fs_mhz']:g} MS/s, "
        f"tone at {result['freqs'][np.argmax(np.abs(result['spectrum'][1:])) + 1]:.3f} MHz, "
        f"spurs above {SPUR_FLOOR_DBC:g} dBc and every interleaving tone")
    spectrum.print_spurs(result, out, floor_dbc=SPUR_FLOOR_DBC)
    parts = {name: 10 * np.log10(result[name] / result["signal"]) for name in ("error", "quantisation", "noise")}
    out(f"in-channel error {parts['error']:.1f} dBc, quantisation {parts['quantisation']:.1f} dBc, "
        f"thermal noise {parts['noise']:.1f} dBc (estimate from .noise)")
    out(f"in-channel SNDR {result['sndr_db']:.2f} dB")


def worst_figures(results):
    """Lowest SNDR over the channel centres and the named channels' figures."""
    worst = min(results.values(), key=lambda r: r["sndr_db"])
    figures = {"sndr_min_db": worst["sndr_db"]}
    for centre in NAMED:
        figures[f"interleave_{centre:.0f}_dbc"] = results[centre]["interleave_dbc"]
        figures[f"interleave_{centre:.0f}_clearance_mhz"] = results[centre]["interleave_clearance_mhz"]
    return worst["centre_mhz"], figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--centre", type=float, default=float(os.environ.get("CH", 666)))
    args = parser.parse_args(argv)
    plan.mode_for(args.centre)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    dac = characterise.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # Every channel centre
    results = {}
    lines = ["centre_mhz,paths,fs_mhz,sndr_db,interleave_dbc,clearance_mhz"]
    for centre in plan.CENTRES_MHZ:
        result = model.channel(dac, centre)
        results[centre] = result
        print(f"{centre:.0f} MHz N={result['paths']}: SNDR {result['sndr_db']:.2f} dB, largest interleaving tone "
              f"{result['interleave_dbc']:.2f} dBc, largest error tone off the harmonics "
              f"{result['largest_tone'].level_dbc:.2f} dBc at {result['largest_tone'].freq_mhz:.2f} MHz, "
              f"{result['interleave_clearance_mhz']:.2f} MHz outside the channel", flush=True)
        lines.append(f"{centre:g},{result['paths']},{result['fs_mhz']:g},{result['sndr_db']:.3f},"
                     f"{result['interleave_dbc']:.3f},{result['interleave_clearance_mhz']:.3f}")
    (folder / "model_channels.csv").write_text("\n".join(lines) + "\n")

    print_channel(results.get(args.centre) or model.channel(dac, args.centre))
    worst, figures = worst_figures(results)
    print(f"worst channel {worst:g} MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    sys.exit(main())
