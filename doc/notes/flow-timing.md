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

From the `signoff sim` run of the flow bench after the attempts below, routed with no violation:

| mode | corner | setup (ns) | hold (ns) | code delay, largest (ns) |
|---|---|---|---|---|
| N=2 | slow | -0.286 | 0.017 | 0.735 |
| N=3 | slow | 0.161 | 0.017 | 0.735 |
| N=4 | slow | 0.066 | 0.011 | 0.735 |
| N=2 | fast | 0.118 | 0.041 | 0.332 |
| N=3 | fast | 0.548 | 0.041 | 0.332 |
| N=4 | fast | 0.396 | 0.039 | 0.332 |

The code delay is counted from the load[k] pin and includes the clock tree and the 5 % derate. On the typical library (timed for the code delay alone) it is 0.482 ns. These figures set the d_cosim output delay of the benches (benches/include/stimulus.spice): 0.735 ns at 1.08 V, 0.482 ns at 1.20 V and 0.332 ns at 1.32 V.

## Attempts on the setup misses

| attempt | change | worst setup slack at slow (ns) |
|---|---|---|
| first run | stock clock-tree buffers | N=2 load to code -0.38 (code delay 0.83 ns); N=3 and N=4 frame to shadow -0.17 and -0.11 |
| 1 | clock trees of buf_8 and buf_16 (CTS_BUF_LIST) | N=2 -0.294 (0.744 ns); N=3 -0.173, N=4 -0.112 |
| 2 | the last path's entry selected ahead of its own frame register, so the transfer from frame to the shadow on load[0] holds no multiplexer | N=3 and N=4 frame to shadow met (N=4 +0.069); N=2 -0.292 |
| 3 | no port buffers on the code pins (DONT_BUFFER_PORTS) | N=2 -0.284 (0.734 ns); N=3 -0.004, from the gate that cleared idle paths |
| after 3 | idle paths cleared through the register's reset instead of a gate on the code pins | N=2 -0.286; N=3 +0.161 |

## Open misses

At N=2 on the slow corner the code arrives 0.734 ns after load[k], against the 0.45 ns that one slot less the switch driver (0.12 ns) and the path's settling (0.25 ns) leaves. The clock buffers and the flip-flop alone take about 0.57 ns at this corner, so no sizing of the logic closes the bound. The bound is also optimistic, because load[k] itself comes 374 to 414 ps after its window closes at slow_hot (doc/notes/timing-retime.md). Closing it needs the codes to leave the logic earlier against the windows: a load edge taken from the window's own closing edge, or a latch in each switch driver clocked by the dump line, so that the logic's delay is spent while the path is still passing. Neither is built.
