# Slow DC sweeps of the whole DAC

The first linearity run took 10.7 minutes at one corner, for 256 DC points. A path with its bias
and drivers alone swept in a fraction of a second. The whole DAC needed several hundred Newton
iterations a point, most of them spent on the ring, whose TSPC nodes float when the clock is
stopped, and on the cross-coupled pass and dump lines of the mux drivers. The DC benches now hold
the clock high and set `rshunt=1e10`, which gives every node a 10 Gohm path to ground (at most
0.13 nA, against a unit current of 68 uA). The same linearity run then took 1.5 minutes and gave
the same INL and DNL to four decimals.

## Mismatch samples

With mismatch the same sweep still took about 5 CPU-minutes a sample, and nearly every code step
fell back to gmin stepping (about 650 Newton iterations a point, as many as the operating point
itself). Two causes were found by sweeping parts of the code range of one sample at typ:

- A node with no current. Without a keep-alive source, the mux source node on the side that
  carries no current sits in deep subthreshold, and a binary cell that moves its current onto it
  moves the node by about 0.4 V along an exponential. A 63 uA source on each side of each path
  (a stand-in for the keep-alive) cut a binary step from about 650 iterations to 13.
- Thermometer flips in the dumped paths. The deck fed every path the same swept bits, and each
  flip of an eight-unit cell in a dumped path still needed gmin stepping. With only the held path
  swept, the same flip took 11 iterations. Stiffer `rshunt` (1e8, 1e6), a higher `itl2` and
  sub-stepped thermometer bits all made the sweep slower.

The deck now gives each path its own swept code and holds the dumped paths at code 0, which does
not change the held path's levels (the INL and DNL of two samples were equal to four decimals).
Two samples took 4.5 CPU-minutes before the keep-alive sources, against 10 before the change.
