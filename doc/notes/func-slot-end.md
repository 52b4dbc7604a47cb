# Slot end taken at the pass-off edge

The first whole-circuit func run read 14.8 LSB of error and a full-scale current of 2.3 mA at
N=4. The waveforms were right: each level was settled well before the slot ended. The
measurement took the slot end as the falling edge of the path's own pass gate, but that gate
stays high for about 95 ps after the next path's pass gate has risen, because the handover is
make-before-break. The level was therefore read inside the next path's slot. The slot now ends
one clock period after its own pass-on edge, and the level is read 5 % of a period before that,
which gave 0.27 LSB on the same run.

At the slow corners the pass-off edge lags the pass-on edge by about 140 ps, so every pass window
was 1.2 to 1.25 slots long and the first criterion, a window within a quarter slot of one slot,
flagged every slot at slow_cold. A slot is now faulty when another path passes at its middle or
at its reading, or when its window is longer than two slots.

The reset was first released 2 ns after the start. At slow_hot and N=3 the ring was then still
merging its two start tokens (windows two slots wide until 3.5 ns), so the first slots after
reset were faulty. The reset is now released at 4 ns, after the ring has settled in every mode.
