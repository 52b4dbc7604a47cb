# Model characterisation runs

The model takes its parameters from three short runs of the same top-level instance as the transistor decks, at the corner and seed of the bench that calls it (`elk_loom/characterise.py`):

| run | what it gives |
|---|---|
| the linearity deck's DC sweep of each held path | the current of every cell and the offset of each path, by a least-squares fit of the 64 levels |
| AC at each output side, path 0 held at full scale, and `.noise` of the differential output | the resistance of a side with and without current, the output time constant, and the noise density |
| a short transient in each mode, static codes, the ring started with one token | the crossings of both mux lines of every path, gp rise, gd fall, gd rise and gp fall, after the clock edge of the path's own slot |

## Failures on the way

- The first edge deck used `tran 2p`, which ngspice also takes as the largest step, and ran 7.4 minutes at typ for three modes. With `tran 10p` and a stop half a slot after the second measured frame it runs about 3 minutes. The common delay moved by 0.7 ps and the differences between paths stayed within 0.1 ps, far below the mismatch that the model must carry.
- The crossings were first counted in a window that ended half a slot before the record but started exactly two frames before it, so one edge of a kind could fall outside it. The window is now two whole frames long.
- `.noise` after two AC runs writes its spectra into the plot noise3, not noise1, so the deck read nothing. The deck now runs `.noise` first.
- The edges were first wrapped into one slot about their median, which hid a path that fires in another path's slot. They are now placed against the clock edge of the path's own slot, counted from path 0's first edge, so such a path keeps its error (tests/faults/path_enable_stage.patch relies on this).
