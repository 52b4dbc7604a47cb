# Timing of elk_demux after routing

`make flow` runs the kit's stock OpenROAD flow on elk_demux with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell libraries, through routing and the final report, under `build/flow`. OpenSTA then loads one corner at a time with the routed netlist and its parasitics and times each mode with its own SDC (`flow/mode_n2.sdc` to `flow/mode_n4.sdc`), with propagated clocks and a 5 % derate. The typical library is loaded as well, for the code delay of the benches alone.

## Clocks

The ring's clocks are declared at their ideal places, with the frame period N·T. Each is high for one slot.

| clock | rises |
|---|---|
| load[k], k < N | start of slot k, as path k's window opens |
| frame | middle of slot N-2 |
| load[k], k ≥ N | declared, and every path from or to it false |

Beyond N the ring holds load[k] low and the mode holds path k's register in reset, so the code pins of those paths are set to 0 by case analysis. This leaves no register unclocked and no endpoint unconstrained. rst_n is not timed, because every register is rewritten in each frame.

Every transfer from frame to a load is 1.5 slots or longer, and the shadow reaches path N-1 N-1 slots after load[0], which is one slot at N=2. The logic bench prints every transfer in every mode.

## Budgets

| budget | figure | source |
|---|---|---|
| frame against its loads, setup | 0.09 ns | frame 0.009 to 0.023 ns after the middle of its loads, loads within 0.028 ns, and 0.03 ns for the corners not run |
| frame against its loads, hold | 0.03 ns | the loads' spread, frame never early |
| between loads | 0.03 ns | the loads' spread |
| samples | settled 0.82 ns before the frame edge that takes them, in every mode | half of the N=2 frame |
| code pins, latest | N·T less 0.05 ns of load lag, 0.2 ns of latch and driver and 0.4 ns of settling | 0.99 ns at N=2 |
| code pins, earliest | 0.05 ns after load[k] | the latch closes before load[k], which lags its window |

The lag, the spread and frame's place come from the ring's block deck at typ and slow_hot in every mode, where the loads lag their windows by 4 to 41 ps (doc/notes/timing-window-loads.md). The latch and driver delay is a budget until the switch driver's latch is characterised.

The flow builds with `flow/elk_demux.sdc`, which holds the N=4 clocks, because N=4 has the shortest transfers from frame, and two bounds of N=2 that repair would not see otherwise: load[1] one N=2 slot after load[0], with the mode pins left free so that the shadow's leg of each path is timed, and the N=2 code bound on every code pin.

## Checks

The timing script counts each category of `check_setup` on its own (unconstrained endpoints, loops, unclocked registers, multiple clocks and generated clocks) and prints one line for each. The flow prints the largest count over modes and libraries as `check_unconstrained_endpoints` and so on, and fails when any of them is not 0. It also prints the clock pin and wire capacitance of frame and each load net from the routed netlist and its SPEF, the largest over the libraries.

## Results

From `signoff sim signoff/elk_loom.toml flow`, routed with no violation:

| mode | library | setup (ns) | hold (ns) | load to code, setup (ns) | load to code, hold (ns) |
|---|---|---|---|---|---|
| N=2 | slow | 0.035 | 0.059 | 0.222 | 0.585 |
| N=3 | slow | 0.089 | 0.058 | 0.482 | 0.573 |
| N=4 | slow | 0.153 | 0.059 | 0.711 | 0.573 |
| N=2 | fast | 0.482 | 0.059 | 0.647 | 0.235 |
| N=3 | fast | 0.547 | 0.059 | 0.907 | 0.230 |
| N=4 | fast | 0.482 | 0.059 | 1.136 | 0.230 |

The least setup slack is the shadow's transfer to path 1 at N=2, and the least hold slack is a sample pin at the slow corner. Every count of `check_setup` is 0.

| library | code delay, largest (ns) | code delay, smallest (ns) |
|---|---|---|
| slow | 0.767 | 0.623 |
| typical | 0.503 | 0.403 |
| fast | 0.342 | 0.280 |

The code delay is counted from the load pin and includes the clock tree and the derate. `benches/include/stimulus.spice` takes the largest at each supply as the d_cosim delay, or the smallest with `cosim_delay_pick=1`.

| net | clock pins and wire (fF) |
|---|---|
| frame | 20.4 |
| load[0] | 17.3 |
| load[1] | 19.0 |
| load[2] | 13.7 |
| load[3] | 14.9 |

Every deck that runs the logic places these on the ring's outputs.

## Attempts

| attempt | change | result at the slow corner |
|---|---|---|
| first cut | loads at the ends of their windows, N=2 port budgets in every mode | N=2 load to code -0.286 ns (code delay 0.735 ns against 0.45 ns) |
| 1 | loads at the openings, each mode with its own code bound, build with the N=4 clocks alone | N=2 setup -0.21 ns: the shadow's one-slot transfer to path 1 was hidden from repair by the mode pins' case analysis, and gained two buffers in placement |
| 2 | build with load[1] one N=2 slot after load[0] and the mode pins free | the unused rank entry of path 3 was timed at half a slot (-0.57 ns); path 3 now takes the shadow alone, and its rank entry is gone |
| 3 | as 2 | hold repair put a 0.6 ns delay cell on sample pins, and their setup at N=2 missed by 0.02 ns |
| 4 | the two longer delay cells kept out of repair | met, as above |

The samples' hold is worst at the slow corner, because their earliest change is taken as the sending register's clock-to-output at the fast corner with no clock tree, while the capturing tree takes about 0.34 ns there.
