# Codes of idle paths after a change of nsel

Paths beyond N must show code 0. The logic bench changes nsel while the ring runs, from N=4 to 3, from 3 to 2 and from 4 to 2, with no reset around the change. In the first version of elk_demux the paths that dropped out kept the code of their last load, and the bench counted 1088 failures of that rule (`signoff sim signoff/elk_loom.toml logic --corner typ --samples 0`). Every other check of the same run passed.

## Cause

The rank writes code 0 into the entries beyond N on every frame, but a path's own register takes its rank entry only on its own load edge. The ring stops firing load[k] for k of N or more as soon as nsel drops, so that 0 never reached the register, and only the next reset cleared it. The line output did not see it, because a path beyond N is dumped to vdd on both sides and its switches do not move.

## Fix

Each of paths 1 to 3 now drives its code through a gate on its own active bit, which comes from nsel alone, so a dropped path shows code 0 at once and a path that joins shows its register. The demultiplexer model of the bench follows the same rule. The bench then read `failures = 0` and `reset_unknowns = 0` (`python3 -m elk_loom.logic_bench`), and the planted shadow fault read 26548 failures on a patched copy. The gate is static in every mode, so it adds no timed path beyond one AND gate after each register.
