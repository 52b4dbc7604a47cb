# Slot-end error from the dumped paths

With the keep-alive sources and the retimed mux driver in place, the settle bench still read
about 1 LSB on the extracted path. The waveforms at typ showed that each slot was settled to
about 0.2 LSB by 0.7 of the slot, and that the output then moved by 2 to 6 mV shortly before the
slot ended. At that moment the path that had just handed over, now dumping, changes its code:
load[k] rises as its window closes, the logic's register adds 0.3 ns, and the switch drivers
about 0.1 ns more, so the code step of path k lands at about 0.8 of slot k+1 at N=4. The step
swings that path's np and nn by about 0.3 V, and the pass device, although its gate is held at
0 V, couples each of them into its own output through its interleaved drain and source fingers
(16 fF a side, extracted). The gate line vbn moved by only 1.4 mV during the step, and doubling
its decoupling capacitor changed the figure from 0.99 to 0.95 LSB at typ.

## Attempts

Every figure is the settle bench's worst slot end, in LSB, with the retimed driver unless named.

| attempt | path | typ | slow_hot |
|---|---|---|---|
| first cut | schematic | 1.94 | 2.69 |
| keep-alive of two units, switches 1.5 um a unit, first cut's driver | schematic | 0.115 | 0.601 |
| retimed driver, first cut's path (6 um switches, no keep-alive) | schematic | 0.26 | 0.57 |
| both, switches 1.5 um | schematic, no wire load | 0.63 | |
| both, switches 1.5 um, keep-alive of one unit | schematic, no wire load | 0.68 | |
| both, switches 6 um | schematic, no wire load | 0.31 | |
| both, switches 1.5 um | extracted | 0.99 | 1.24 |
| as above, gate line decoupling doubled | extracted | 0.95 | |
| both, switches 3 um | extracted | 1.27 | 0.96 |
| both, switches 6 um | extracted | 1.35 | 0.83 |
| both, switches 1.5 um, 16 fF from np to outn and nn to outp added to the netlist | extracted | 0.62 | 0.56 |

The last row shows that cancelling the finger coupling halves the error. The path now carries an
always-off copy of each pass device on the opposite output (XNEUTP, XNEUTN), drawn like the pass
device, so that a dumped path's np and nn swings reach both outputs alike.
