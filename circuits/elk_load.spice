* elk_load

.subckt elk_load outp outn vdd vss
XLOADP vdd outp vss rppd w=6u l=0.885u b=0 $ 50.0 ohm at typ, 6 um for 2 mA, 0.7 fF
XLOADN vdd outn vss rppd w=6u l=0.885u b=0 $ 50.0 ohm at typ, 6 um for 2 mA, 0.7 fF
.ends elk_load
