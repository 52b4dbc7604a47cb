"""Transistor tone at 850 MHz"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import characterise, model, ngspice, patterns, plan, slots, spectrum

ROOT = Path(__file__).resolve().parent.parent
POINTS = 16
SLOTS = 188
CENTRE_BIN = 85
LEAD_SLOTS = 16
RESET_NS = 4.0
GAIN_AGREEMENT = 0.03
# A nominal run judges only the harmonic and supply rows, which moved by 0.01 dB and
# 0.1 % at the loose tolerance; the interleaving tones of a mismatch sample need the tight one.
TIGHT_RELTOL = 3e-4
NOMINAL_RELTOL = 1e-3

# Every bin of the record is some harmonic of bin 85, so only the low orders that the
# DAC's own distortion reaches count as predicted. Error tones on any other bin above
# the floor are tones that the plan does not foresee.
HARMONIC_ORDER = 10
UNPLANNED_FLOOR_DBC = -60.0

RECORD = " ".join(["out", "gp0", "gp1", "gp2", "gp3", "frame", "rst", "vsup", "idd"])


def deck(header, netlist, fs_mhz, stop_ns, reltol=TIGHT_RELTOL):
    stimulus = (ROOT / "benches/include/stimulus.spice").read_text().replace("$ROOT", str(ROOT))
    gates = " ".join(f"v(xdac.xslice{k}.gp)" for k in range(4))
    lets = "\n".join(f"let gp{k} = v(xdac.xslice{k}.gp)" for k in range(4))
    return f"""* elk_loom tone, N=4, {SLOTS} slots with the tone on bin {CENTRE_BIN}
.include {header}
.include {netlist}
Xdac clk nsel1 nsel0 hold hsel1 hsel0 iref
+ c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39
+ frame load0 load1 load2 load3 outp outn vdd 0 elk_dac
.include {ROOT}/circuits/elk_slice.spice
.include {ROOT}/circuits/elk_dac.spice
{stimulus}
.options method=gear reltol={reltol:g} xtrtol=7 rshunt=1e10 klu
.ic v(xdac.xring.q0)={{vdd}} v(xdac.xring.qb0)=0 v(xdac.xring.q1)=0 v(xdac.xring.qb1)={{vdd}}
+ v(xdac.xring.q2)={{vdd}} v(xdac.xring.qb2)=0 v(xdac.xring.q3)=0 v(xdac.xring.qb3)={{vdd}}
.param fs={fs_mhz}e6 nsel1v=1 nsel0v=0 pat1v=1 pat0v=0 trst={RESET_NS}n
.save v(outp) v(outn) v(frame) v(rst_n) v(vdd) i(vdd) {gates}

.control
set wr_singlescale
set wr_vecnames
tran 10p {stop_ns:.3f}n
let out = v(outp) - v(outn)
{lets}
let rst = v(rst_n)
let vsup = v(vdd)
let idd = -i(vdd)
wrdata tone.dat {RECORD}
.endc
.end
"""


def record_window(record, fs_mhz, paths, sequence):
    """The output's mean over each of POINTS bins a slot for SLOTS slots, and the codes they play."""
    period = 1e-6 / fs_mhz
    found = slots.played_slots(record, fs_mhz, paths)
    slots.require_paths(found, paths)
    slots.require_clean(found)

    # The first bin of a slot holds the tail of the step from the slot before, so the
    # window starts where that slot already plays the pattern, not a reset code.
    playing = [s for before, s in zip(found, found[1:])
               if s.path == 0 and before.sample >= 0 and before.sample == s.sample - 1]
    if not playing:
        raise ValueError("no slot plays the pattern after a slot that plays it too")
    first = playing[0]
    start, stop = first.start, first.start + SLOTS * period
    if stop > record["time"][-1]:
        raise ValueError(f"record ends {(stop - record['time'][-1]) * 1e9:.2f} ns too early")
    bins = start + np.arange(SLOTS * POINTS + 1) * period / POINTS
    output = slots.bin_means(record["time"], record["out"], bins)
    codes = [sequence[(first.sample + i) % len(sequence)] for i in range(SLOTS)]
    idd = slots.bin_means(record["time"], record["idd"], [start, stop])[0]
    return output, codes, idd


def plan_clearance(result, paths, fs_mhz):
    """The plan's clearance for this mode, or None when an error tone lies off the plan's bins."""
    unplanned = spectrum.unplanned_tones(result, paths, fs_mhz, UNPLANNED_FLOOR_DBC, HARMONIC_ORDER)
    for tone in unplanned:
        print(f"error tone of {tone.level_dbc:.2f} dBc at {tone.freq_mhz:.1f} MHz (bin {tone.bin}) "
              f"lies on no bin that the plan predicts for N={paths} at {fs_mhz:g} MS/s")
    return None if unplanned else result["interleave_clearance_mhz"]


def agreement_db(model_result, transistor_result):
    """Largest interleaving tone of the model less the transistors', signed."""
    return model_result["interleave_dbc"] - transistor_result["interleave_dbc"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--centre", type=float, default=float(os.environ.get("CH", 850)))
    args = parser.parse_args(argv)
    paths, fs_mhz = plan.mode_for(args.centre)
    if abs(args.centre - CENTRE_BIN * fs_mhz / SLOTS) > 1e-6:
        raise SystemExit(f"the logic's tone pattern is {CENTRE_BIN * fs_mhz / SLOTS:g} MHz, not {args.centre:g}")

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/tone"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    period_ns = 1e3 / fs_mhz
    stop_ns = RESET_NS + (SLOTS + LEAD_SLOTS) * period_ns
    reltol = TIGHT_RELTOL if os.environ.get("SIGNOFF_SEED") else NOMINAL_RELTOL
    print(f"reltol {reltol:g}")
    ngspice.run(folder, "tone", deck(header, netlist, fs_mhz, stop_ns, reltol))

    print("reading the record")
    record = slots.read_record(folder / "tone.dat")
    output, codes, idd = record_window(record, fs_mhz, paths, patterns.sequence("tone"))
    np.savetxt(folder / "tone_window.dat", np.column_stack([output]), header="out")
    result = spectrum.analyse(output, codes, fs_mhz, paths, CENTRE_BIN, POINTS)
    spectrum.print_spurs(result)
    print(f"gain_mv_per_code = {result['gain'] * 1e3:.4f}")
    print(f"interleave_dbc = {result['interleave_dbc']:.2f}")
    clearance = plan_clearance(result, paths, fs_mhz)
    if clearance is None:
        print("no clearance: the error spectrum holds a tone that the plan does not predict")
    else:
        print(f"interleave_clearance_mhz = {clearance:.2f}")
    print(f"harmonic_dbc = {result['harmonic_dbc']:.2f}")
    print(f"ideal_harmonic_dbc = {result['ideal_harmonic_dbc']:.2f}")
    print(f"idd_ma = {idd * 1e3:.3f}")

    # Model on the same codes and seed, where its row compares them
    # signoff leaves SIGNOFF_SEED empty on a nominal run, which no agreement row judges.
    if os.environ.get("SIGNOFF_CORNER", "typ") != "typ" or not os.environ.get("SIGNOFF_SEED"):
        print("no model: its agreement is judged on the mismatch samples at typ alone")
        return 0
    dac = characterise.run(folder / "model", header, netlist, modes=[(paths, fs_mhz)])
    levels = dac.levels()
    model_gain = float(np.mean(levels[:, -1] - levels[:, 0])) / (len(levels[0]) - 1)
    print(f"model_dc_gain_mv_per_code = {model_gain * 1e3:.4f}")
    model_result = spectrum.analyse(model.record(dac, codes, paths, fs_mhz, POINTS), codes, fs_mhz,
                                    paths, CENTRE_BIN, POINTS)
    print(f"model_gain_mv_per_code = {model_result['gain'] * 1e3:.4f}")

    # Compare the gains fitted at the carrier, because the output pole and the hold take a
    # few percent off the DC gain at 850 MHz.
    if abs(model_result["gain"] / result["gain"] - 1) > GAIN_AGREEMENT:
        raise SystemExit("the characterised paths and the tone record differ in full scale: "
                         "not the same netlist or seed")
    print("model spurs on the same codes")
    spectrum.print_spurs(model_result)
    print(f"model_interleave_dbc = {model_result['interleave_dbc']:.2f}")
    print(f"agreement_db = {agreement_db(model_result, result):.2f}")


if __name__ == "__main__":
    sys.exit(main())
