# Codes of idle paths after a change of nsel

Paths beyond N must show code 0. The logic bench changes nsel while the ring runs, from N=4 to 3, from 3 to 2 and from 4 to 2, with no reset around the change. In the first version of elk_demux the paths that dropped out kept the code of their last load, and the bench counted 1088 failures of that rule (`signoff sim signoff/elk_loom.toml logic --corner typ --samples 0`). Every other check of the same run passed.

## Cause

The rank writes code 0 into the entries beyond N on every frame, but a path's own register takes its rank entry only on its own load edge. The ring stops firing load[k] for k of N or more as soon as nsel drops, so that 0 never reached the register, and only the next reset cleared it. The line output did not see it, because a path beyond N is dumped to vdd on both sides and its switches do not move.

## Fix

A first fix drove the code of each of paths 1 to 3 through a gate on its own active bit. The bench then passed, but the flow showed the gate on the load-to-code path of paths 2 and 3, 0.165 ns at the slow corner, which put path 2 at N=3 0.004 ns short of its bound (doc/notes/flow-timing.md). The mode now clears the register of a path that is not in use through its asynchronous reset (`rst_n & active[k]`), so the code pins are driven by the registers alone. A dropped path shows code 0 at once, and a path that joins shows its register until its first load. The demultiplexer model of the bench follows the same rule. The bench reads `failures = 0` and `reset_unknowns = 0` (`python3 -m elk_loom.logic_bench`), and the planted shadow fault reads 26548 failures on a patched copy.

Two asynchronous reset terms in one sensitivity list, `negedge rst_n or negedge active[k]`, passed in Verilator but are refused by the synthesis front end (multiple asynchronous loads), so the two are joined into one reset net first.
