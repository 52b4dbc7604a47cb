# Ring loop at slow_hot

With minimum-size q inverters and feedback gate, the token loop through q0, d0 and x0 took longer than one slot at slow_hot and 1880 MHz. x0 rose after the next clock edge, stage 0 captured the token a second time and the ring held two tokens.

The q inverters are now 3u/6u, the feedback gate 4u/8u and the input stages 8u/6u. At slow_hot x0 settles about 120 ps before the next edge. The input stage must settle completely, because any residue on x at the edge moves y and so the phase edge. Weaker input stages showed up first as path-to-path skew of 1 to 3 ps and only later as a failure.
