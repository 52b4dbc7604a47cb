# Slow DC sweeps of the whole DAC

The first linearity run took 10.7 minutes at one corner, for 256 DC points. A path with its bias
and drivers alone swept in a fraction of a second. The whole DAC needed several hundred Newton
iterations a point, most of them spent on the ring, whose TSPC nodes float when the clock is
stopped, and on the cross-coupled pass and dump lines of the mux drivers. The DC benches now hold
the clock high and set `rshunt=1e10`, which gives every node a 10 Gohm path to ground (at most
0.13 nA, against a unit current of 68 uA). The same linearity run then took 1.5 minutes and gave
the same INL and DNL to four decimals.
