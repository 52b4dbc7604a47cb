# Settle and func against the logic's delay

Before the latch, settle followed the one d_cosim delay that the benches chose: moving it from
0.3 to 0.482 ns moved the dumped path's code step past the next slot's end and the figure from
0.49 to 0.07 LSB. With the latch, a code that reaches its driver before the latch opens moves
the switches at a fixed time after the window closes, whatever the logic's delay. At N=4 on the
slow corner the routed logic's code comes after the latch has opened (0.62 to 0.77 ns after
load[k], against a 532 ps slot), so there the step still follows the delay, one slot earlier
than before the latch.

The runs below use the adopted design (latch clock from gd, 21.6 pF on the gate line), the
schematic blocks with the extracted path, and the routed flow's largest and smallest load-to-code
delay at each supply (`signoff sim signoff/elk_loom.toml BENCH --corner CORNER`, with
`--at cosim_delay_pick=1` for the smallest). The func figures at the largest delay come from the
clean-clone CI run.

| bench | corner | largest delay | smallest delay |
|---|---|---|---|
| settle, error (LSB) | typ | 0.140 | 0.138 |
| settle, error (LSB) | slow_hot | 0.483 | 0.498 |
| func, error (LSB) | typ | 0.064 | 0.057 |
| func, error (LSB) | slow_hot | 0.115 | 0.129 |
| func, code_margin_ps | typ | 504.5 | 504.5 |
| func, code_margin_ps | slow_hot | 329.8 | 338.1 |

At typ the code waits at the latch with either delay, so the code margin is the same to the
picosecond and settle agrees within 0.002 LSB. At slow_hot they differ by
0.015 LSB and both stay under 0.5 LSB, with little to spare.

## Steps that do not alternate

settle's pattern inverts each path's code every frame, so the kick that a dumped path's code step
puts on the gate line vbn changes sign from one slot to the next. Run once with each path stepping
between mid-scale (32) and full scale instead (a copy of the project with that pattern and the
static levels at 32 and 63, not committed), settle read 0.061 LSB at typ and 0.431 LSB at
slow_hot.

## Tolerance

func and settle run at reltol 3e-4. Run once at 1e-4, settle read 0.112 LSB at typ and 0.440 LSB
at slow_hot, against 0.140 and 0.483 LSB at 3e-4, so the looser tolerance reads high by 0.03 to
0.04 LSB.
