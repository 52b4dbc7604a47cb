# Output capacitance and handover settling

The pass device must hold its VGS to 0.72 V at 4 mA at slow_cold. On this kit that takes 140 um in 14 fingers of 10 um (0.714 V measured), and each such drain adds about 70 to 75 fF. With four paths on the outputs, each side carries 325 to 340 fF besides the pad on the side without current and 410 to 434 fF on the side with full scale. The budget of 400 fF in all, pad included, is therefore exceeded, and the output time constant is 14.6 to 16.3 ps instead of 10 ps.

The pole at the output is not what sets the handover. The mux source node (np or nn) carries about 2.2 pF, most of it the channels of the 6 um a unit switches, against about 45 mS of mux gm plus gmb. Its time constant of about 50 ps gives a pass-on settling of 219 to 230 ps to half an LSB across the corners, timed from the pass gate crossing half the supply. Removing the 200 fF pad shortens this by only 8 ps, while 4 um switches would shorten it by about 35 ps at the cost of a 60 mV switch drop.

The error 500 ps after the pass gate crossing is at most 0.061 LSB at any corner, so the settle row keeps a wide margin. A 100 um pass device would save about 80 fF a side and 17 ps of settling, at a VGS of about 0.745 V at slow_cold.
