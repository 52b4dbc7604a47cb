# Pass-on and pass-off depth in the mux driver

The first mux driver formed pb with an AND-OR-invert gate that held the hold override, then p with an inverter, and drove gd from p. The pass-off edge went through four gates after ph and the pass-on edge through two. At slow_hot gp fell 200 ps later than the next path's gp rose, so two paths passed current together for a large part of the slot.

The hold override is now a transmission-gate multiplexer that passes ph to p, and pb is an inverter of p. gd rises one gate after p and gp rises one gate after pb, so both edges have the same depth. At typ the path current crosses half scale 320 ps after the clock edge when a path turns on and 329 ps after it when it turns off.
