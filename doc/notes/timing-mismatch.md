# Edge mismatch of the ring and driver

Ten seeds at typ (mos_tt_mismatch, N=4, deck ring_mismatch) give a 1-sigma spread of each gp edge, against the clock, of 2.6 to 3.8 ps on pass-on and 2.2 to 3.5 ps on pass-off. After the common part is removed the spread between paths is still 2.1 to 3.9 ps. The budget is 0.8 ps for each edge.

The cause is the number of minimum-length devices that each edge passes through: two dynamic stages, the phase inverter, the transmission gate, pb and the line driver, and the input stage whose residue at the edge also moves y. Each adds about 1 ps of spread at typ. No fix is in this cut. The next step is to find the largest contributors by seed runs with one group of devices at a time enlarged, then to lengthen or widen those groups, or to retime each path's edges with a final gate clocked from the common clock, which would leave only that gate's mismatch on the edge.
