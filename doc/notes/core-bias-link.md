# Gate line link and DC sweeps

The stack top (iref) and the gate line (vbn) of elk_bias are one net at DC, and a kit resistor has to join the two ports. A 0.5 um by 2 um rppd was used first. With the mismatch libraries, 4 of 20 seeds of the 64-code DC sweep ended with vbn near 1e14 V from code 61 upwards, and the figures were meaningless. The operating point at the same seed was correct, and the r3_cmc model reported its vmax warning during the iterations.

The link is now a 1 um by 1 um rppd of about 330 ohm, and all 20 seeds sweep cleanly. A plain resistor in the same place also converged. The link carries no DC current, so its value does not move the bias. If a sweep ever returns a full-scale current near zero, check vbn first.
