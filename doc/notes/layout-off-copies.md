# Off copies of the pass devices in the mux row

Each side of the mux is drawn in the order C A B B A C, where A is the pass device, B the dump device and C the off copy of the pass device (XNEUTP on the np side, XNEUTN on the nn side). All are two 70 um halves of 7 fingers from the same PCell, strapped alike, and the second half of each side is mirrored. The copies sit at the outer ends, so the ABBA core keeps its order and gains a neighbour on both sides.

The drain of a copy goes to the output of the other side. Both outputs therefore run the full width of the mux on their own Metal3 lines, outp above outn, and the gates of the copies have a Metal3 line of their own at the bottom, which meets the vss trunk at the right edge. The cell grew from 81.5 um to 83.1 um in height and stays 110.5 um wide.

The extracted coupling from each common node to the two outputs is now balanced within 0.1 fF.

| coupling | extracted (fF) |
|---|---|
| np to outp, np to outn | 16.1, 16.0 |
| nn to outn, nn to outp | 16.0, 16.1 |
| outp to outn | 6.4 |

The total wiring capacitance rose on np and nn from 75.1 and 78.4 fF to 93.7 and 96.7 fF, and on outp and outn from 22.4 and 21.6 fF to 48.4 and 52.1 fF. Most of the rise is the fingers of the copies. The two output lines now run side by side over the whole mux, and outp and outn couple by 6.4 fF. If that coupling matters to you, move one of the lines to another metal level.
