# Code arrival at N=2 with the routed logic

The benches first ran the logic through d_cosim with a fixed output delay of 0.3 ns. The flow then gave the routed delay from a load pin to a code pin, clock tree and 5 % derate included: 0.735 ns on the slow library, 0.482 ns on the typical and 0.332 ns on the fast (doc/notes/flow-timing.md). The benches now take that delay at each supply.

## Failure

With the slow figure (0.744 ns in the first routed netlist) func at slow_hot stopped at N=2: path 1's codes changed 22 to 27 ps after its own window had opened, in every frame, so only 12 slots of N=2 were clean (`signoff sim signoff/elk_loom.toml func --corner slow_hot`). Path 0 had 37 to 45 ps to spare. At N=2 a path is dumped for one slot only, and load[k] comes 374 to 414 ps after its window closes at slow_hot, so the logic has about 0.45 ns.

Path 1 was later than path 0 because at N=2 its load edge comes through the ring's wrap term, two 0.5 um nMOS in series (q0 and the static len2), instead of the 1.5 um device that makes load0.

## Fix

The wrap terms of load1 (N=2) and load2 (N=3) are widened to 2 um on q0 and 3 um on the static device, so the series pair pulls down about as hard as the single device of the other loads. The idle-path gate on the code pins was also moved into the registers' reset (doc/notes/logic-idle-paths.md), which took the slow code delay from 0.900 to 0.735 ns for paths 2 and 3. func then passed at slow_hot (0.10 LSB) and slow_cold (0.11 LSB), with the latest code edge at the switch drivers' inputs 45 to 53 ps before its own window opens at N=2, and 475 ps or more before it at N=3.

## Still open

That margin is thin, and it leaves nothing for the switch driver and the path's settling, which the flow's bound asks for (flow_setup_slack in signoff/pending). The codes settle inside the first part of the slot instead, which func and settle do not see as an error at their slot-end readings. A lasting fix spends the logic's delay while the path is still passing, with a latch in each switch driver clocked by the path's own pass line and load[k] a slot earlier. It is not built.

## Effect on settle

With the routed delay at 1.20 V (0.482 ns against 0.3 ns) the code step of a dumped path lands about 0.18 ns later, past the end of the next path's slot instead of at about 0.8 of it (doc/notes/settle-handover-coupling.md). In the clean-clone CI run settle and settle_extracted read 0.073 LSB at typ, against 0.490 LSB before, and 0.318, 0.343 and 0.397 LSB at slow_cold, slow_hot and fast_cold.
