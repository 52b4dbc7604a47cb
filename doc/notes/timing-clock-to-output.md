# Clock to output of the ring stages

The plan allows 120 ps from the clock edge to a stage output at slow_hot and 1880 MHz. The stages measure 191 ps to qb and 272 ps to q at slow_hot (125 ps and 175 ps at typ), counted from clk at the block pin. A stage of this kit with a fan-out of three takes about 50 ps at typ, and the pass-on edge runs through the receiver, two dynamic stages and the q or phase inverter. Larger devices were tried and moved the loads along with the drive, so the delay stayed.

The ring still closes within a slot, because the token loop only needs q, d0 and x to settle before the next edge, which they do with about 120 ps to spare at slow_hot. Two things follow that you must allow for. The frame stage cannot sample d0 on the falling edge, and its clock is delayed (see the frame note). The output slots lag the clock by the driver latency, 320 ps at typ and about 500 ps at slow_hot for the path current, so a bench that samples the output at a slot end must add that latency.
