# Model characterisation runs

The model takes its parameters from three short runs of the same top-level instance as the transistor decks, at the corner and seed of the bench that calls it (`elk_loom/characterise.py`):

| run | what it gives |
|---|---|
| the linearity deck's DC sweep of each held path | the current of every cell and the offset of each path, by a least-squares fit of the 64 levels |
| AC at each output side, path 0 held at full scale, and `.noise` of the differential output | the resistance of a side with and without current, the output time constant, and the noise density |
| a short transient in each mode, every path at code 8 and then at code 55, the ring started with one token | the line crossings, each side's current edges against the current it carries, and each path's dynamic offset and gain |

## Edge run

Every path holds code 8 for a lead of three slots and one frame, then code 55. One frame is measured at each code, the first whose slots all start before the switch and the last whose slots all start at least two slots after it, so that a path's switches have settled before the window that is read, whatever the ring's phase. Codes 8 and 55 put 0.5 and 3.5 mA on opposite sides, so each side is seen at both.

In each measured frame the reader takes:

| quantity | how |
|---|---|
| line crossings | gp rise, gd fall, gd rise and gp fall at half supply, after the clock edge of the path's own slot; the two frames must agree within 1 ps |
| side edges | the pass device's channel current (`ids`) of each side, clipped at its settled value (the mean from 0.5 to 0.8 of the slot), and the on and off edge at which a step of that value delivers the same charge up to and from 0.65 of the slot |
| slot means | the differential output averaged over one slot from path 0's gp crossing, for each path |

Each side's on and off edge is then a straight line in the share of full scale that the side carries, through its two points. The dynamic offset and gain of each path are what the transistors' slot means hold beyond the model's own slot means with those edges, at both codes, solved with the model's response to a unit term on each path because a term reaches a little into the neighbouring slots.

At typ on the five mismatch samples the on edge moves by -19 to -21 ps per full scale and the off edge by 31 to 38 ps, the dynamic gain is 0.66 to 0.98 % and the dynamic offset -0.17 to +0.13 mV. The run costs 57 CPU-seconds at N=4 against 32 for the single-code run, so the tone bench's characterisation takes 148 CPU-seconds against 124.

## Failures on the way

- The first edge deck used `tran 2p`, which ngspice also takes as the largest step, and ran 7.4 minutes at typ for three modes. With `tran 10p` and a stop half a slot after the last measured frame it ran about 3 minutes. The common delay moved by 0.7 ps and the differences between paths stayed within 0.1 ps.
- `.noise` after two AC runs writes its spectra into the plot noise3, not noise1, so the deck read nothing. The deck now runs `.noise` first.
- The edges were first wrapped into one slot about their median, which hid a path that fires in another path's slot. They are now placed against the clock edge of the path's own slot, counted from path 0's first edge, and each side's current is read from the path's own pass window, so such a path keeps its error (tests/faults/path_enable_stage.patch relies on this).
- Side edges first taken where the pass current crosses half its settled value moved by 50 to 60 ps per full scale, 11 ps more on one path than on another, because a high-current side sits on a plateau near half its current between the dump line's rise and the pass line's fall. The model then read the 90 MHz tone 10 dB above the transistors on sample 1. Edges by charge, with the overshoot clipped, are well conditioned and gave the figures in the note Model agreement at 850 MHz.
- A code switch 34 ps after a path's pass line crossed half supply still reached that path's switches inside its window, although the switch drivers' latch holds the code while the path passes: its sides exchanged their currents over about 200 ps, with an overshoot to 5.4 mA. The schedule keeps every measured window two slots clear of the switch.

## Noise

The noise density of the differential output reads 1.07 nV/√Hz at 660 MHz at typ, with path 0 held at full scale. The four 50-ohm loads alone (two rppd and two bench resistors) give 0.91 nV/√Hz when all of them make noise, and the channel noise of a 4 mA array of about 40 mS into 25 ohm adds about 0.53 nV/√Hz, which together give 1.05 nV/√Hz. Without the rppd's noise the sum would be 0.83 nV/√Hz, so the kit's rppd does make noise in `.noise`. ngspice has no periodic noise analysis, so this held-path density stands for the noise of the switched output, which is an estimate.
