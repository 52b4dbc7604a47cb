# Via pads in the drawn path

The first GDS of elk_path failed four rules of the kit's deck, and each came from the via helper of `layout/elk_path.py`.

| rule | cause | fix |
|---|---|---|
| M2.d, M3.d (area 0.144 um²) | the via stack from a switch's gate bar to its Metal4 line left 0.29 um square pads on Metal2 and Metal3, 0.084 um² each | the pads between the two ends of a stack are drawn 0.4 um square |
| V1.a (width 0.19 um) | a via centred off the 5 nm grid was snapped edge by edge, so it came out 0.185 or 0.195 um wide | the centre is snapped first, then the cut is drawn around it |
| V1.b (space 0.22 um) | the two vias on each mux stripe were 0.30 um apart centre to centre | they are now 0.41 um apart, under one Metal1 pad, so that no notch is left between their pads |

A Metal1 pad of 0.29 um on a 0.16 um PCell stripe is the smallest that encloses a Via1 by 0.01 um. Where two such pads sit on one stripe, draw one pad over both, because the gap between two separate pads is a notch narrower than M1.b allows.
