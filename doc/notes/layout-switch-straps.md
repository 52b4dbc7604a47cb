# Switch straps at 1.5 um fingers

When the switches went from 6 um to 1.5 um a unit, `make layout` drew the path without error but LVS found 24 devices against the schematic's 36, with vbn and vss short of gates and bodies. Every drain net was shorted to np and nn inside the switch row.

Each switch finger carries two Metal2 straps: one across the pair for the cell's drain and one at the foot of each device for np or nn. Both were placed at a fixed 0.7 um from the ends of the finger, 0.4 um wide. A 6 um finger left 4.2 um between them, but a 1.5 um finger puts the two straps over each other. Once the drains, np and nn were one net, netgen merged the source cells into each other, which is why the report blamed the ports rather than the switch row.

The straps now sit 0.3 um from the ends of the finger, so a 1.5 um finger leaves 0.5 um of Metal2 space between them, and the script stops when a finger is shorter than 1.3 um. The row is 4.5 um lower than with 6 um fingers, and the cell is now 110.5 um by 81.5 um. The second keep-alive unit on each side took no change, because the ring units at columns 3 and 6 already had their own gate line and slot 4 free for the track.

The shorter fingers also lower the wiring capacitance that `make layout` reports, because the Metal1 stripes of each switch run side by side over 1.5 um instead of 6 um.

| net | extracted wiring (fF) |
|---|---|
| np, nn | 75.1, 78.4 |
| outp, outn | 22.4, 21.6 |
| drain0, drain1, drain2 | 11.1, 16.5, 21.6 |
| drain3 to drain9 | 35.3 to 38.5 |
