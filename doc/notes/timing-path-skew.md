# Systematic skew between paths

The first working ring had 2 to 3 ps of systematic skew between paths, against a budget of 1 ps. Three causes were found, each by changing one thing at a time.

| cause | effect | fix |
|---|---|---|
| enable of stage 2 driven by a 0.3u inverter, of stages 0 and 1 tied to vdd | stage 2 late by 1.1 ps on pass-on | enables driven by 1u/2u inverters, and the clock device moved into the middle of the input stack so that the enable sits below it |
| q3 drove one gate, q0 to q2 drove the next stage, the feedback gate and the load gates | path 3 late by 2.5 ps on pass-off, through the Miller capacitance of the q inverter | every q carries about the same gate area, with a dummy load on q3 and load-gate inputs sized to match |
| x not settled at the edge | skew that changed sign between typ and slow_hot | stronger input stage (see the ring loop note) |

Path 0 still leads the others by about 1 ps on pass-on at typ, and by up to 1.7 ps on pass-off at slow_hot. Stage 0 takes its input from the feedback gate rather than from a q inverter, so its input settles later and from a different source impedance. No fix was found within this cut.
