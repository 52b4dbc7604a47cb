# Codes of idle paths after a change of nsel

Paths beyond N must hold code 0. The logic bench changes nsel while the ring runs, from N=4 to 3, from 3 to 2 and from 4 to 2, with no reset around the change. After each of these the paths that dropped out kept the code of their last load, and the bench counted 1088 failures of that rule (`signoff sim signoff/elk_loom.toml logic --corner typ --samples 0`). Every other check of the same run passed, and the codes of the paths in use were right from the first settled frame on.

The rank writes code 0 into the entries beyond N on every frame, but a path's own register takes its rank entry only on its own load edge. The ring stops firing load[k] for k of N or more as soon as nsel drops, so that 0 never reaches the register. Only the next reset clears it. Going up in N is not affected, because the new paths start to load at once.

The output does not see it. A path beyond N is dumped to vdd on both sides, and its code stays constant, so its switches do not move.

## Open

This is not fixed, and the logic_bench row stays open. Either elk_demux clears the register of every path that is not in use (for instance on load[0]), or a change of nsel is made with rst_n low and the datasheet says so. The first touches the timed registers and must go through the flow again. The second needs the bench to change nsel only under reset, which would leave the live change untested.
