# Keep-alive sources and smaller switches

Each mux source node of elk_path (np and nn) now has its own keep-alive source, two whole units
(sg13_lv_nmos w=16u l=1u ng=2 m=2, gate on vbn) that draw about 135 uA at typ, equal on both
sides. The side that carries no signal current therefore sits at a defined level, one pass or
dump VGS at 135 uA below the gate, instead of floating where the gate edges pump it (see
settle-pumped-node.md). The switches shrink from 6 um to 1.5 um a unit, which cuts the switch
part of the node capacitance by four, and the replica switch in elk_bias follows at 1.5 um. The
pass and dump devices stay at w=140u ng=14.

The smaller switch lowers each unit's VDS by about 105 mV, so the full scale fell by about 2 %.
The replica units were narrowed from 17.5 um to 17 um to centre it again. func (whole circuit,
schematic) now gives a full scale of 3.77 mA at slow_cold, 3.86 mA at slow_hot, 3.96 mA at typ
and 4.17 mA at fast_cold. It grows by at most 1.1 % from 1220 to 1880 MS/s, against about 3 % in
the first cut. Its worst slot-end error is 0.18 to 0.27 LSB at the four corners.

## Headroom

Every margin of the headroom bench, whole circuit, schematic, keep-alive in place (mV):

| corner | mux | switch | source | lowest output |
|---|---|---|---|---|
| typ | 348 | 127 | 236 | 1098 |
| slow_cold | 427 | 111 | 98 | 979 |
| slow_hot | 354 | 124 | 66 | 978 |
| fast_cold | 346 | 130 | 399 | 1216 |
| fast_cold at 85 C, 1.08 V | 252 | 146 | 163 | 981 |
| slow_hot at 1.32 V | 370 | 123 | 281 | 1214 |
| fast_cold at 1.08 V | 333 | 129 | 189 | 983 |

The source margin at slow_hot sets the switch width. The block deck path_headroom gave 105 mV at
2 um, 72 mV at 1.5 um and 63 mV at 1.4 um (keep-alive at three units, 17.5 um replica), so 1.5 um keeps about
16 mV above the 50 mV floor for the drain wiring that the layout adds. The DC full scale from
path_headroom without the keep-alive current is 3.76 mA at slow_cold, 3.94 mA at typ and 4.17 mA
at fast_cold.

## Settling

| bench | corner | first cut | now |
|---|---|---|---|
| settle, whole circuit, schematic (LSB) | typ | 1.94 | 0.115 |
| settle, whole circuit, schematic (LSB) | slow_hot | 2.69 | 0.601 |
| settle, whole circuit, schematic (LSB) | slow_cold | 2.12 | 0.457 |
| settle, whole circuit, schematic (LSB) | fast_cold | 1.52 | 0.388 |
| path_pump, block, clean gate edges (LSB) | typ | 0.065 | 0.004 |
| path_pump, block, clean gate edges (LSB) | slow_hot | 0.136 | 0.010 |
| path_pump, np and nn off their static level at 0.8 of the slot (mV) | slow_hot | 55 | 0.18 |
| path_settle, pass-on settling (ps) | typ | 233 | 151 |
| path_settle, pass-on settling (ps) | slow_hot | 237 | 155 |
| path_settle, code-step settling (ps) | typ | 623 | 247 |
| path_settle, code-step settling (ps) | slow_hot | 759 | 301 |
| path_settle, lower switch gate at the crossing (V) | slow_hot | 0.98 | 1.02 |

path_pump runs four paths on one output with their gate lines driven through 50 ohm with 30 ps
edges, codes inverting every frame, and compares each slot end at 1880 MS/s with the same slot
at a quarter of the rate. It shows what the path does once its driver is clean.

The settle row still misses at slow_hot, and the rest of the error belongs to the old mux driver.
In the worst slot (path 0 at code 0) the output is within 0.05 LSB of its static level at 0.75 of
the slot. From there the outgoing path's dump line starts to rise early (0.05 V to 0.37 V at the
reading) and its pass line is lifted from 1.08 V to 1.12 V, which drags np and nn up by 35 to 60
mV and costs 0.6 LSB by the reading. np and nn are otherwise within 5.5 mV of their static level
from 0.8 of the slot on. In a few other slots about 0.4 LSB is seen near 0.8 of the slot, where
the previous path's switches move and its np and nn swap levels. It decays to 0.3 to 0.4 LSB by
the reading.

## Attempts

| switch a unit | keep-alive | replica units | settle typ | settle slow_hot | note |
|---|---|---|---|---|---|
| 6 um | none | 17.5 um | 1.94 | 2.69 | first cut |
| 1.5 um | 3 units | 17.5 um | 0.179 | 0.757 | fastest node recovery |
| 1.5 um | 2 units | 17.5 um | 0.136 | 0.622 | |
| 1.5 um | 1 unit | 17.5 um | 0.338 | 0.487 | output 0.59 LSB off at 0.7 of the slot, slow_hot |
| 1.5 um | 2 units | 17 um | 0.115 | 0.601 | chosen |

All figures are from the whole-circuit settle deck, schematic. More keep-alive current brings np
and nn back sooner (within 5 mV at typ by 0.62 of the slot with three units, 0.77 with two, 0.80
with one), but it also makes the path follow the old driver's early gate movement more strongly,
so with that driver the slot-end figure at slow_hot grows with the keep-alive. Two units were
chosen as the smallest keep-alive that brings the output within 0.5 LSB by 0.7 of the slot at
slow_hot, before the handover starts. Once the retimed driver is in, rerun settle at slow_hot
with one, two and three units before the layout fixes the number.

With clean gate edges a 1.5 um switch alone reached 0.041 LSB at slow_hot but left np or nn 49 mV
off, and a keep-alive of two units with 6 um switches reached 0.100 LSB, held back by the slower
code step of the larger node.
