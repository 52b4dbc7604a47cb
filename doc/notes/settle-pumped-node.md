# Slot-end level above the static level

The first settle run at the typical corner read 1.9 LSB, against a limit of half an LSB. The
output had settled well before each slot ended, but at full rate every full-scale level was
about 5 % larger than the same path's static level (102 mV against 97 mV differential). func saw
the same effect as a full-scale current that grows with the clock: 2 % above the DC value at
1220 MS/s and 5 % at 1880 MS/s.

The cause is the mux source node on the side that carries no current (np at code 63, nn at
code 0). It has no DC path, so it floats near vdd less a threshold, and each edge of the 140 um
pass and dump gates kicks it upward (to 1.25 V at the typical corner). The charge leaves through
the pass device in reverse, into the output on that side, which then sits slightly above vdd.
The charge per edge is fixed, so the error grows with the rate.

This is not fixed in the first cut, and the settle row stays open. The candidates are a smaller
pass and dump device (less coupling, at the cost of the 0.72 V VGS budget), equal and opposite
kicks from the pass and dump edges (make-before-break skews them), and a small keep-alive current
on each side that gives the node a defined level.

## Fix

Each path now has a keep-alive source of two units (about 135 uA) on np and on nn, gate on vbn,
and the switches shrank from 6 um to 1.5 um a unit, which cuts the charge that each edge moves on
those nodes. With clean gate edges the path reaches 0.010 LSB at the slot end at slow_hot
(block deck path_pump), and the whole circuit with the first cut's mux driver reads 0.115 LSB at
typ and 0.601 LSB at slow_hot, where the rest comes from that driver's early handover
(core-keepalive.md has every attempt). All of these are schematic figures.
