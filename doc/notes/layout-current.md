# Wiring that carries its current

The first drawing of elk_path was wired for connection only. Its vss ran through a 1 um Metal2 trunk, np changed layer through single Via2 cuts, and the dump and output drops were 0.4 um wide, which put 2 to 10 times the kit's current density on them. Extracted once with resistance, its full scale fell from 203.4 to 169.3 mV at typ (-16.8 %) and from 202.1 to 163.8 mV at slow_cold (-19.0 %), and its nominal INL rose from 0.009 to 0.072 LSB at typ and from 0.013 to 0.097 LSB at slow_cold, because the unit sources' common rail rose with the path's current. The capacitance-only extraction that the sign-off simulates never shows this.

The path is now redrawn so that every wire, via array and contact group that carries DC current has at most half of the kit's limit at its worst current, and the drawing script checks this on what it drew.

## The drawing

| net | worst DC current | drawn |
|---|---|---|
| vss of the array | 4.4 mA | each column's line on Metal1 to Metal5 over its full height, 1.12 um wide, with 279 cuts of each of Via1 to Via4 and 42 TopVia1 cuts along it; straps at both ends of the array; two 18 um TopMetal1 bands over the array into two 28 um TopMetal1 strips that run down to a 6 um pin bar at the foot |
| unit drains | one unit | 0.3 um Metal2 strap with 8 Via1 cuts, 2 Via2 cuts up to a 0.5 um Metal3 track, 4 cuts into the cell's bus |
| thermometer cell drain | 0.51 mA | 1.6 um bus, on Metal2 or Metal4 by turns from cell to cell; 16 cuts into a 1.4 um Metal3 drop; 44 Via2 cuts along the 0.85 um source strap of the switch pair; 10 Via1 cuts into each switch |
| np, nn | 4.13 mA | 6 um Metal2 bus; riser of three Metal3 fingers with 322 and 276 Via2 cuts at its ends; source ladder of 1 um bands, rungs and a 2.5 um plate across each mux side |
| each 70 um mux half | 2.07 mA | 1 um bands across the fingers, source and drain by turns, with 24 Via1 cuts of each kind; 54 Via2 cuts into a 3.67 um Metal3 drain leg; 96 Via3 cuts into the line |
| outp, outn, dump to vdd | 4.13, 4.13, 4.25 mA | 5 um Metal4 line under the mux and a 6 um Metal4 leg to the pin |

The fingers of the mux are 10 um long, so a stripe tapped at one end would carry up to 0.59 mA in 0.16 um of Metal1, 164 % of the kit's limit. The bands tap every stripe at most 2.2 um from its end, which keeps the stripes under 36 %. The switch gates moved from Metal4 to Metal5, so that the drain legs and the output lines can use Metal4. Where np's riser crosses nn's bus, each of its fingers narrows to 2 um.

The cell grew from 110.5 um by 83.1 um to 112.5 um by 108.8 um. DRC and LVS pass (`signoff run signoff/elk_path.toml --only drc,lvs` after `make logic layout`).

## The current table

`make layout` prints one row for every kind of current-carrying element: its drawn width or cut count, its worst DC current, its share of the kit's limit and its drop at the kit's largest sheet and via resistance. The script counts the widths and cuts it placed, so a slip in the drawing shows in the table, and it stops with a non-zero exit and a line such as `elk_path: current table: drain drop Via2 at the strap at 127 % of the kit's limit` when a share passes 50 % or a net's drop passes its budget. The planted fault `drop_single_cut` (one cut where the array belongs) is caught this way, because signoff checks no current density.

The figures come from the SG13G2 Process Specification: section 2.15 "Maximum Current Densities" (11 years at 105 °C) for the limits, and the largest values of sections 2.13 "Resistances, Line Width Deltas, Temperature Coefficients" and 2.14 "Contact & Via Resistances" for the drops (Metal1 145, Metal2 to Metal5 110, TopMetal1 22 mOhm/sq; 22 ohm a contact, 20 ohm a Via1 to Via4 cut, 4 ohm a TopVia1 cut).

| budget | limit | drawn | reason |
|---|---|---|---|
| share of the kit's limit | 50 % | 41 % (output and dump lines) | lifetime at 85 °C |
| rise of the unit sources over the vss pin | 1 mV | 0.74 mV | 1 mV moves the full scale by about 1 % |
| spread of the unit sources | 0.5 mV | 0.11 mV | a quarter of the mismatch budget |
| drain wiring, worst unit to its switch | 7 mV | 6.49 mV (drain9) | comes off the source margin |
| np, nn, switch to mux source | 8 mV | 7.19, 7.22 mV | comes off the switch margin of 112 mV |
| outp, outn, dump, mux drain to pin | 8 mV | 7.70, 7.26, 6.67 mV | comes off the mux margin of 344 mV |
| np riser against nn riser | 0.2 ohm | 0.297 against 0.154 ohm | equal loading of the two sides |

## Resistive extraction

To repeat the check, copy `layout/extract.toml` with `parasitics = "rc"` on elk_path, run `signoff extract` on it, and pass the netlist through `layout/merge_fingers.py`, which merges no finger here because every finger sits on its own resistor node, and keeps every resistor. A copy of `signoff/elk_loom.toml` with `extracted` pointing at that netlist then runs `benches/linearity.sp` with `signoff sim ... linearity --samples 0 -j 1`. The headroom deck probes devices by their schematic names, which Magic's extraction renumbers, so the full-scale deck holds each path at codes 0 and 63 and takes, for every unit finger, its source node against the vss pin and V(drain) - V(source) - VDSAT with the finger probed by its extracted name. Magic extracts at the typical values of the kit's Magic technology (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 mOhm/sq, 9 ohm a Via1 to Via4 cut).

| figure | corner | capacitance only | resistive | change | target |
|---|---|---|---|---|---|
| full scale (mV) | typ | 203.44 | 201.68 | -0.87 % | within 1 %, met |
| full scale (mV) | slow_cold | 202.15 | 200.07 | -1.03 % | within 1 %, missed by 0.03 points |
| full scale (mV) | slow_hot | 204.22 | 202.64 | -0.77 % | |
| INL, nominal (LSB) | typ | 0.0094 | 0.0214 | +0.012 | within 0.03 LSB, met |
| INL, nominal (LSB) | slow_cold | 0.0133 | 0.0277 | +0.014 | within 0.03 LSB, met |
| DNL, nominal (LSB) | typ | 0.0025 | 0.0127 | +0.010 | |
| DNL, nominal (LSB) | slow_cold | 0.0032 | 0.0159 | +0.013 | |
| source nodes over the vss pin, highest (mV) | typ, slow_cold, slow_hot | 0 | 0.70, 0.68, 0.68 | | 1 mV, met |
| source nodes, spread (mV) | typ, slow_cold, slow_hot | 0 | 0.24, 0.23, 0.23 | | 0.5 mV, met |
| source margin (mV) | typ | 230.1 | 225.3 | -4.8 | |
| source margin (mV) | slow_cold | 91.6 | 87.3 | -4.3 | |
| source margin (mV) | slow_hot | 59.2 | 54.5 | -4.7 | at least 50 mV, met |

Full scale is the range of the differential output from code 0 to code 63 of a held path, the same in the linearity and full-scale decks. All four paths gave the same figures. The first drawing, for comparison, fell to 169.3 mV at typ (-16.8 %) and 163.8 mV at slow_cold (-19.0 %), with INL 0.072 and 0.097 LSB.

At slow_cold the full scale falls by 1.03 % for a rise of 0.68 mV, more than the 1 % a millivolt that the plan assumes, and the drain wiring lowers every unit's VDS by about 4 mV as well (the source margin falls from 91.6 to 87.3 mV). Meeting 1 % there needs a lower rise or a lower drain drop than this drawing has, for example a vss pin on the TopMetal1 over the array instead of at the foot, which would remove the trunk's share of about a third of the rise.

That change was tried once: the vss pin on the lower TopMetal1 band over the array, between the two strips, which were cut back to the array's height. DRC, LVS and both layout faults passed, and the current table's rise fell from 0.74 to 0.49 mV, but the resistive extraction put the unit sources 0.76 mV over the pin at slow_cold instead of 0.68 mV, and the full scale fell to 199.85 mV (-1.14 % against 202.15 mV with capacitance only), with nominal INL 0.027 LSB (runs `build/signoff/rc2_lin_rc_slow_cold` and `build/signoff/rc2_dcfs_rc_slow_cold`). The table's model and Magic disagree here by more than the 0.2 mV found below, so the drawing keeps the pin at the foot.

Run folders: capacitance only, `build/signoff/rc_lin_c_typ`, `build/signoff/rc_lin_c_slow_cold` and `build/signoff/rc_dcfs_c_{typ,slow_cold,slow_hot}`; resistive, `build/signoff/rc_lin_rc_typ`, `build/signoff/rc_lin_rc_slow_cold` and `build/signoff/rc_dcfs_rc_{typ,slow_cold,slow_hot}`.

The same extraction at the kit's largest values (Magic's `ngspice(hrhc)` style), with 4.4 mA drawn from the unit sources, puts them 0.92 mV over the vss pin with a spread of 0.29 mV, inside both budgets. The table's model gives 0.74 and 0.11 mV for the same case, so it reads about 0.2 mV low against Magic. Magic splits the wide TopMetal1 coarsely, and some of its array nodes sit lower than nodes beside the pin, so neither figure is better than about 0.2 mV.

## Wire capacitance

From `make layout` (capacitance only, one path):

| net | first drawing (fF) | this drawing (fF) |
|---|---|---|
| np, nn | 93.7, 96.7 | 184.7, 194.6 |
| outp, outn | 48.4, 52.1 | 93.0, 100.3 |
| drain0, drain1, drain2 | 11.1, 16.5, 21.6 | 19.3, 29.1, 36.1 |
| drain3 to drain9 | 35.3 to 38.5 | 59.2 to 66.8 |

Most of the rise on np, nn, outp and outn is in the mux, where the bands cross the stripes of the other terminal: np couples into outp and outn by 25.9 fF each instead of 16.1, still balanced within 0.1 fF. np and nn couple by 25.5 fF instead of 5, mostly where nn's legs cross np's bus and np's riser crosses nn's. outn carries 7 fF more than outp (20.3 against 17.0 fF to vss, 7.3 against 5.7 fF to vdd), and its line is the one that runs between the outp and vdd lines. Four paths on each output add about 180 fF per side to the output pole against the first drawing, about 4.5 ps at 25 ohm, and the drains and np and nn settle against larger capacitance. The settle row on the extracted path was not rerun with this drawing.

## A failed drawing that exited 0

Under `klayout -zz -r`, `raise SystemExit("text")` prints the text and still exits with 0, so a drawing that failed its table or found no PCell library would have let `make layout` and the planted fault's command go on as if it had passed. The script now prints its error and calls `sys.exit(1)`, and removes a GDS left from an earlier run before it draws, so that no stale drawing outlives a failed one.
