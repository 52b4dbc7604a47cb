# Timing of elk_demux after routing

`make flow` runs the kit's stock OpenROAD flow on elk_demux with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell libraries, through routing and the final report, under `build/flow`. OpenSTA then loads one corner at a time with the routed netlist and its parasitics and times each mode with its own SDC (`flow/mode_n2.sdc` to `flow/mode_n4.sdc`), with propagated clocks and a 5 % derate.

## Clocks and budgets

The ring's clocks are declared at their ideal places, with the frame period N·T.

| clock | rises | high for |
|---|---|---|
| frame | middle of slot N-1 | one slot |
| load[k], k < N-1 | end of slot k | one slot |
| load[N-1] | start of slot 0 | one slot |
| load[k], k ≥ N | held low by case analysis | |

In the ring's block deck at typ, N=4, frame rose 609 ps into slot N-1 and load[0] to load[3] 242 to 264 ps after their slots ended, so frame sits about 100 ps late between its loads. The figures of the notes "Frame stage at slow_hot" (810 ps) and "Retimed mux gate lines" (374 to 414 ps) put it about 170 ps late at slow_hot. Every transfer from frame to a load therefore carries 0.17 ns of setup uncertainty, and transfers between loads carry 0.05 ns.

The code of path k must be stable N-1 slots after load[k], less 0.12 ns for the switch driver and 0.25 ns for the path's handover and settling, into 40 fF (the driver's 30 fF and wire). At N=2 that leaves 0.45 ns. The flow itself runs with the N=4 clocks and the N=2 port budgets. rst_n is not timed, because every register is rewritten in each frame.

## Results

From the `signoff sim` run of the flow bench, routed with no violation:

| mode | corner | setup (ns) | hold (ns) | load to code (ns) | code delay (ns) |
|---|---|---|---|---|---|
| N=2 | slow | -0.294 | 0.080 | -0.294 | 0.637 to 0.744 |
| N=3 | slow | -0.173 | 0.080 | 0.152 | 0.633 to 0.744 |
| N=4 | slow | -0.112 | 0.056 | 0.482 | 0.633 to 0.744 |
| N=2 | fast | 0.114 | 0.070 | 0.114 | 0.289 to 0.336 |
| N=3 | fast | 0.390 | 0.068 | 0.560 | 0.288 to 0.336 |
| N=4 | fast | 0.325 | 0.058 | 0.890 | 0.288 to 0.336 |

The code delay is counted from the load[k] pin and includes the clock tree and the 5 % derate.

## Open misses

At N=2 on the slow corner the code arrives 0.744 ns after load[k], against 0.45 ns. The path is two clock buffers (0.27 ns), the flip-flop (0.30 ns) and the port buffer (0.14 ns). Clock trees of buf_8 and buf_16 took it down from 0.83 ns. The clock buffers and the flip-flop alone take 0.57 ns at this corner, so sizing cannot close the bound, and it needs a change of the plan or the logic. Note that the d_cosim output delay of 0.3 ns is 0.44 ns shorter than this corner's figure, so func does not see the late codes.

At N=3 and N=4 the shadow register misses setup from frame to load[0] by 0.17 and 0.11 ns on the slow corner. That transfer has 1.5 slots, and the late frame takes 0.17 ns of it. The rank flip-flop (0.31 ns), one or two mux2 stages (0.38 ns at N=3) and the setup time (0.19 ns) fill the rest. The flow sees this path only at N=4, because it takes one mode.
