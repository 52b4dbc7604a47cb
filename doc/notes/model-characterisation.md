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

## Noise

The noise density of the differential output reads 1.07 nV/√Hz at 660 MHz at typ, with path 0 held at full scale. The four 50-ohm loads alone (two rppd and two bench resistors) give 0.91 nV/√Hz when all of them make noise, and the channel noise of a 4 mA array of about 40 mS into 25 ohm adds about 0.53 nV/√Hz, which together give 1.05 nV/√Hz. Without the rppd's noise the sum would be 0.83 nV/√Hz, so the kit's rppd does make noise in `.noise`. ngspice has no periodic noise analysis, so this held-path density stands for the noise of the switched output, which is an estimate.

## Agreement with the transistors

On the first two mismatch samples of the tone bench at typ (`signoff sim signoff/elk_loom.toml tone --corner typ --samples 2`, extracted path), the model's largest interleaving tone read 1.69 and 1.67 dB below the transistors' (-53.75 against -52.06 dBc, and -49.86 against -48.19 dBc). The clean-clone CI run then gave -1.31, -1.65, +0.24, -7.10 and +1.02 dB on its five samples, so the fourth misses the row's 3 dB (doc/notes/model-agreement.md). The single tones agree less well than the largest: the offset tone at 470 MHz differs by 7 to 12 dB between the two in the first two samples, in both directions. The nominal run is not judged, because its transistor tone (-56.6 dBc) sits at the tone deck's numerical floor while the model, with identical drawn paths, reads -72 dBc.
