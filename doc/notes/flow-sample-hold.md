# Sample inputs after hold repair

The first routed run timed the flow at N=4 and gave the samples half of each mode's frame. Hold repair at the fast corner put a sg13g2_dlygate4sd3_1 on most sample inputs, because they were allowed to change as frame reached the pin while the frame tree inside the block is about 0.15 ns long. Each of those cells takes about 0.3 ns at the fast corner and 0.7 ns at the slow one. At N=2 the decode then had 0.82 ns instead of the 1.06 ns that the flow had seen, and the rank missed setup by 0.23 ns at the slow corner.

The chip's logic takes the same time in every mode, so the samples now arrive 0.82 ns after frame in each mode (half of the N=2 frame). The flow's SDC keeps the N=4 clocks but subtracts that difference, so repair works against the N=2 budget of the decode. The earliest change is now 0.1 ns after frame, the clock-to-output of a sending register at the fast corner with no clock tree of its own. After routing the sample paths have 0.12 ns of setup slack at N=2, slow, and no hold miss.

The flow copies its SDC into its results folder, so the shared constraints are found through `ELK_FLOW_DIR`, which `flow/config.mk` exports, rather than beside the copy.
