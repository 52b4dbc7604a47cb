# Drain tracks and the wiring capacitance of the path

Each unit source of elk_path has its own Metal3 track from its drain straight down its column to the drain bus of its cell. The tracks of one column were first given slots in row order, so the tracks of the two thermometer cells that share a column pair alternated. Adjacent tracks 0.6 um apart then coupled the two cells' drains by up to 19 fF (drain3 to drain4), and each thermometer drain net carried 55 to 61 fF in all.

The slots are now given cell by cell, so that the tracks of one cell lie side by side and only one pair of tracks in a column belongs to two cells. The drain buses were also spread from 0.9 um to 1.4 um pitch, and the np and nn buses under the switch row from 1.2 um to 2.2 um apart. A thermometer drain now carries 43 to 46 fF, of which 7 fF or less goes to another drain, and np and nn now couple by 5 fF instead of 9 fF.

Most of what is left lies inside the PCells rather than in the routing. The Metal1 stripes of a finger device run side by side over the full finger, so each switch couples its drain net to np or nn by about 5.5 fF, and each pass or dump device couples np to outp or vdd by about 16 fF. The contact stripes next to the 1 um gates of the units give each drain about 1 fF a unit to vbn. The schematic's estimates (20 fF on np and nn, 10 fF on outp and outn, 4 to 18 fF on the drains) left all of these out, so expect the extracted path to settle more slowly than the schematic did.
