# Loads at the window openings and frame one slot earlier

With a latch ahead of every switch driver, elk_demux presents path k's next code during path k's own window. load[k] therefore rises as window k opens, and frame rises in the middle of slot N-2, one slot earlier than before. Every transfer from frame to a load keeps 1.5 slots or more, and path N-1 still loads from the shadow copied on load[0].

## How it works

load[k] is stage k of the ring itself. It is taken from qb of stage k through three inverters, the first small so that qb and the enables that it drives are loaded little, the last sized for the routed logic's clock pin and wire. A stage beyond N holds qb high, so its load stays low without the wrap terms of the earlier loads. The loads' edges match because every stage drives the same chain, and they differ only by the load on each qb (stage 0 drives one enable, stages 1 and 2 two).

The frame stage samples q of stage N-2 on the falling clock edge. The ring length selects that stage inside the stage's own input stack, and each select device sits next to xf, so that an unselected leg shares no charge with it. Two inverters after clkn delay the sample until q has settled, and the stage is sized so that frame rises about half a slot after the loads on either side of it.

The circuit is 177 MOSFETs, against 173 before.

## Results

From the ring deck, `benches/blocks/timing/run.sh benches/blocks/timing/ring.sp CORNER`, on the schematic with the top level's branches, 40 fF on each latch clock and the routed logic's clock pins. The pins carried 21.3, 17.5, 18.6, 14.0 and 15.5 fF on frame and load[0] to load[3], from the flow build before the last, within 0.9 fF of the figures that the decks now hold. The lag is counted from path k's pass-on (gp rise), and frame against the middle of its loads.

| figure | typ N=4 | typ N=3 | typ N=2 | slow_hot N=4 | slow_hot N=3 | slow_hot N=2 |
|---|---|---|---|---|---|---|
| load lag, earliest to latest (ps) | 6.0 to 25.4 | 5.8 to 25.2 | 3.6 to 21.6 | 13.2 to 39.6 | 12.9 to 40.7 | 10.6 to 38.0 |
| frame after the middle of its loads (ps) | 14.9 | 9.3 | 16.4 | 22.5 | 15.4 | 23.0 |
| frame from the nearest load (slot) | 0.464 | 0.480 | 0.491 | 0.445 | 0.469 | 0.489 |
| frame stage input settled before its sample (ps) | 179 | 201 | 321 | 129 | 136 | 271 |
| frame to rank to load[0], last entry to shadow (slot) | 1.452 | 1.460 | 1.469 | 1.432 | 1.439 | 1.455 |
| frame to rank to load[1] (slot) | 2.489 | 2.490 | | 2.481 | 2.483 | |
| frame to rank to load[2] (slot) | 3.480 | | | 3.470 | | |
| shadow to load[N-1] (slot) | 3.011 | 2.021 | 1.022 | 3.014 | 2.030 | 1.033 |
| rank read on load[N-2] ahead of frame (slot) | 0.520 | 0.510 | 0.531 | 0.530 | 0.517 | 0.545 |
| ring, drivers and clock lines, supply (mA) | 7.75 | 6.52 | 5.05 | 6.73 | 5.66 | 4.39 |

The deck counts a failure when a load lags or leads its window by more than 50 ps, when frame lies less than 0.4 slot from the nearest load, when the frame stage's input settles less than 40 ps before its sample, and when a crossing is missing. It counts none of these at either corner. At typ it counts no failure at all. At slow_hot it counts 22, all of them the enable margin and the one-hot reading at N=4 and the enable margin at N=3, the same count that signoff/pending records for the landed design. The systematic skew of the line edges is at most 0.09 ps at typ and 0.15 ps at slow_hot.

## Attempts

| attempt | change | result (ring deck, N=4) |
|---|---|---|
| 1 | load[k] one inverter after qb, frame stage on q with three inversions after clkn | typ: loads 38 to 56 ps ahead of their windows, frame 131 ps late and 0.245 slot from the nearest load, two failures |
| 2 | three inverters after qb, one inversion after clkn, stronger frame output | typ: loads 14 to 33 ps late, frame 45 ps early; slow_hot: frame 36 ps late with its input settled only 15 ps before the sample, loads up to 52 ps late |
| 3 | two inversions more, wider select stack | slow_hot: input 158 ps before the sample, frame 44 ps late, load1 51 ps late |
| 4 | faster load chains | slow_hot: frame 55 ps late, 0.384 slot from the nearest load, one failure more than the landed design |
| 5 | wider delay inverters | as above |

At slow_hot the stage's output slowed down sharply as its input came closer to the sample, which is why attempt 2 read frame early at typ and late at slow_hot. The sample was then moved well clear of q, and frame was brought back towards the middle with the width of the delay inverters instead of their count.
