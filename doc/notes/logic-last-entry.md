# Last path's entry across a change of nsel

With frame and the loads one slot earlier, the logic bench counted 29 mismatches against its model in the two live changes of nsel that it makes from N=2 to N=3 and from N=3 to N=2 (`signoff sim signoff/elk_loom.toml logic`). The latency check, the idle paths and the reset test passed in the same run.

## Cause

elk_demux writes the last path's entry on frame, selected by the mode at that edge, and copies it into the shadow on load[0]. The model took the shadow from the rank entry of the last path of the mode at load[0] instead. When nsel changed between a frame edge and the next load[0], the two picked different samples, and the last path played one frame's worth of a different entry (path 2 at N=3 played path 1's sample of the N=2 frame, where the model expected code 0). Under the earlier timing none of the bench's changes of nsel fell between a frame edge and the next load[0], so the difference never showed. Under the new timing three do.

## Fix

The model now keeps the last entry as its own register, written on frame in the mode of that edge, and the shadow copies it on load[0]. It also clears a path beyond N at once, as the register's reset does, instead of only hiding it at the outputs. Two tests cover the change of mode between frame and load[0] and a path cleared by the mode. The bench then read `failures = 0` and `reset_unknowns = 0`, and the planted shadow fault read 26539 failures.
