# Frame stage at slow_hot

The frame stage samples d0 on the falling clock edge. At slow_hot d0 settles about 360 ps after the rising edge, later than the falling edge at 266 ps, and frame never rose in the N=4 deck.

The frame stage is now clocked through five more inversions, which move its sampling point 100 to 200 ps past the falling edge. Frame therefore rises 600 ps (typ) to 810 ps (slow_hot) after the start of slot N-1. The load outputs lag their clock edges by a similar amount, so frame still lies between load edges, at least 170 ps from the nearest one.
