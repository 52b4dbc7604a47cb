# Retimed mux gate lines

Each path's pass line (gp) and dump line (gd) is now a static latch clocked from two shared lines, ckp and ckn, instead of the end of a chain from the ring. The first cut passed each gp edge through about six minimum-length stages and measured 2.2 to 3.9 ps of spread on each edge (see the mismatch note). Sizing that chain was not tried, because every stage between the clock and the line adds its own spread and the ring's clock-to-output of 272 ps at slow_hot would stay in the edge.

## How it works

The ring makes the two clock lines once for the four drivers. ckp is a pulse, three gate delays long, that rises two gates after each rising clock edge, and ckn is its inverse one gate later. Each line stage computes `line = ckp·en + ckn·line`, where en is the path's enable (a for gp, its inverse ab for gd). While ckp is high the line follows the enable. While ckn is high the line holds its own level through its feedback, so it is driven by its output inverter for the whole slot and no keeper is involved.

| edge | fired by | stack |
|---|---|---|
| pass on (gp rises) | ckp rise | nMOS ckp and a |
| dump on (gd rises) | ckp rise | nMOS ckp and ab |
| pass off (gp falls) | ckn fall | pMOS ckn and a |
| dump off (gd falls) | ckn fall | pMOS ckn and ab |

At a handover the outgoing dump and the incoming pass move on the ckp rise, and the outgoing pass and the incoming dump move on the ckn fall one gate later. Each path therefore has pass on before dump off and dump on before pass off, and the overlap is the common ckp-to-ckn delay rather than a per-path one. After the line stage three inverters taper to the 140 um pass and dump gates, so that the clock lines load small gates only. An edge passes the shared clock gates and then four per-path stages of 8 um or more.

The enable comes from a latch that is open while ckp is low. Path k's latch takes the input of ring stage k (q of stage k-1, gated by the ring length), so path k's window opens on the same clock edge as ring phase k and frame and load keep their place against it. The enables are taken from qb, one gate before q. Path 0 takes the q of the last stage in use, selected by the ring length, rather than d0, because d0 rises through three pMOS in series on the slow qb edge.

hold forces ckp high and ckn low in the ring. Each driver then puts seln onto its latch node through a transmission gate that overrides the latch's weak feedback, so with hold high path hsel passes and the others dump whether the clock runs, stops high or stops low, and the hold logic is off every timed stage.

## Attempts

| attempt | change | result (schematic, block deck ring unless stated) |
|---|---|---|
| 1 | cross-coupled NAND pair for ckp and ckn, buffered to the lines | the loop through the buffers took longer than half a slot at typ and ckp stayed high |
| 2 | feedback taken before the buffers | ckn still 130 ps behind its NAND, so the phases were inverted in effect |
| 3 | ckp and ckn from inverters, ckp fall weakened to close the falling-edge gap | ckp fell only to 0.3 V before the next edge and the enable latches never opened |
| 4 | ckp fall at full strength, one-gate gap accepted | works at typ; enables settle 0.12 slot (a) and 0.05 slot (ab) before the edge at N=4, typ; line edge 34.7 ps at typ |
| 5 | ckp as a pulse of three gates, so the latches open early | typ N=4: enables 0.27 and 0.20 slot, line edges 31.9 ps, skew under 0.2 ps; slow_hot N=4: enables settle after the edge, line edges 48 ps |
| 6 | line stage small, three inverters to a 48/112 um output stage, lighter clock lines | adopted, see the results below; at slow_hot N=4 the enables still settle at the edge |
| 7 | hold loop closed at the first inverter, ckp pulse from one slow gate | the pulse was too short to capture at slow_hot and the paths passed out of turn, so it was dropped |

## Results

All figures are from the schematic, on the block deck `benches/blocks/timing/ring.sp` (140 um pass and dump pairs, 4 mA and 0.19 mA sources, the kit's rppd load and 200 fF pads) unless a signoff bench is named. Edge times are taken at half supply and counted from the clock pin's rising edge.

| figure | typ, N=4 | typ, N=3 | typ, N=2 | slow_hot, N=4 | budget |
|---|---|---|---|---|---|
| pass on, gp rise (ps) | 210.9 | 210.5 | 210.1 | 324.6 | |
| dump off, gd fall (ps) | 269.4 | 269.3 | 269.3 | 412.9 | |
| overlap of pass and dump (ps) | 58.5 | 58.9 | 59.3 | 88.4 | above 0 |
| systematic skew, worst line edge (ps) | 0.06 | 0.06 | 0.04 | 0.14 | 1 |
| slowest line edge, 20-80 (ps) | 22.0 | 22.0 | 22.0 | 33.1 | 35 at slow_hot |
| enable settled before its edge (slot) | 0.33 | 0.39 | not printed | -0.01 | 0.25 |
| output step at a 63-to-63 handover (mV peak to peak) | 37.4 | 37.7 | 38.0 | 48.1 | |
| ring, drivers and clock lines, supply (mA) | 7.38 | 6.20 | 4.79 | 6.40 | 8 |
| load[k] after its window closes (ps) | 242 to 264 | 242 to 290 | 237 to 285 | 374 to 414 | |

The output step at a handover is the feedthrough of the gate edges through the pass devices' gate-drain capacitance, a short doublet around the overlap, and no longer a dip of the line current.

| signoff bench, schematic | typ | slow_hot | first cut, typ and slow_hot |
|---|---|---|---|
| func.error_lsb, by mode | 0.22 (N=2), 0.11 (N=3), 0.14 (N=4) | 0.19 (N=2), 0.13 (N=3), 0.12 (N=4) | 0.34, 0.25 |
| func.fullscale_ma | 3.85 | 3.68 | 4.16, 3.88 |
| settle.error_lsb | 0.26 | 0.57 | 1.94, 2.69 |
| headroom margins, mux, switch, source (mV) | 351, 176, 346 | not run | 351, 176, 346 |

settle at slow_hot misses by 0.07 LSB on path 0 (0.48 to 0.57 LSB over the paths). That bench still runs without the keep-alive sources that elk_path is getting, so the floating mux source node may account for the rest. This was not checked.

The headroom bench holds the clock at vdd with hold high, so its unchanged margins show that the hold override works at DC. The block deck muxdrv_hold (typ) steps hsel through 0 to 3 with the clock running and finds no error, and at DC with the clock stopped high and stopped low path 0 passes (gp 1.2 V, gd 0.07 uV) while the others dump.

The full scale at typ fell from 4.16 to 3.85 mA. The static levels of the settle bench (470 MS/s) are the same as before within 1 %, so the difference is the pumping of the mux source node that lifted the full-rate levels by about 5 % in the first cut. The slow corners had 3.73 mA (slow_cold) with that lift, so the fullscale row may now miss there. The full-scale centring in elk_bias should be checked against the new levels.

## Mismatch

`benches/blocks/timing/ring_mismatch.sp` at typ_mismatch draws ten seeds (setseed 1 to 10 with mc_source, the kit's mos_tt_mismatch) at N=4 and prints the spread of both lines' edges of every path against the clock edge, and against the mean of the four paths, which removes the shared clock lines.

| edge (schematic, typ, 10 seeds) | 1 sigma against the clock (ps) | 1 sigma against the path mean (ps) |
|---|---|---|
| gp on | 0.92 to 2.00 | 0.82 to 1.17 |
| gd off | 1.56 to 2.76 | 1.05 to 1.59 |
| gp off | 1.43 to 2.36 | 1.04 to 1.68 |
| gd on | 1.60 to 1.91 | 0.86 to 0.98 |
| path current on (2 mA) | 0.98 to 2.07 | 0.93 to 1.34 |
| path current off (2 mA) | 1.17 to 2.01 | 0.86 to 1.25 |

The systematic skew, from one nominal run of the same deck at each corner, is at most 0.06 ps at typ, 0.03 ps at fast_cold, 0.13 ps at slow_cold and 0.14 ps at slow_hot (ring deck), against 1 ps. The budget for the spread is 0.8 ps for each edge, so the spread is about half that of the first cut (2.2 to 3.9 ps) but still misses. Each edge passes four per-path stages, the line stage with 8 um devices (about 3.8 mV of threshold spread) and three inverters of 8, 20 and 48 um. The smaller two stages should dominate. The next step is to widen or lengthen the line stage and the first inverter, which costs clock-line load, and then to rerun the ten seeds.

## Open

At slow_hot and N=4 the enables settle at the firing edge instead of a quarter slot ahead, so the line stages can sample a moving enable and the one-hot check of the block deck fails. func at slow_hot still passes in every mode with no faults, but that is no margin, and the difference from the block deck was not traced. The enables leave the ring one gate after qb, which itself moves 190 ps after the clock at slow_hot, and the enable latch opens only when the ckp pulse ends, about 300 ps after the clock. Both must move earlier. The next steps are to shorten the ckp pulse without losing the line capture (attempt 7 lost it), and to give each driver a latch for each polarity so that a and ab are one gate from the latch rather than two and three.

The circuit has 768 MOSFETs against about 660 in the first cut: 173 in the ring (139 before) and 54 in each driver (36 before).
