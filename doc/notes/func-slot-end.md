# Slot end taken at the pass-off edge

The first whole-circuit func run read 14.8 LSB of error and a full-scale current of 2.3 mA at
N=4. The waveforms were right: each level was settled well before the slot ended. The
measurement took the slot end as the falling edge of the path's own pass gate, but that gate
stays high for about 95 ps after the next path's pass gate has risen, because the handover is
make-before-break. The level was therefore read inside the next path's slot. The slot now ends
one clock period after its own pass-on edge, and the level is read 5 % of a period before that,
which gave 0.27 LSB on the same run.
