# Retimed mux gate lines

Each path's pass line (gp) and dump line (gd) is now a static latch clocked from two shared lines, ckp and ckn, instead of the end of a chain from the ring. The first cut passed each gp edge through about six minimum-length stages and measured 2.2 to 3.9 ps of spread on each edge (see the mismatch note). Sizing that chain was not tried, because every stage between the clock and the line adds its own spread and the ring's clock-to-output of 272 ps at slow_hot would stay in the edge.

## How it works

The ring makes the two clock lines once for the four drivers. ckp is a pulse of about 100 ps at typ that rises one gate after each rising clock edge, and ckn is its inverse one gate later. Each line stage computes `line = ckp·en + ckn·line`, where en is the path's enable (a for gp, its inverse ab for gd). While ckp is high the line follows the enable. While ckn is high the line holds its own level through its feedback, so it is driven by its output inverter for the whole slot and no keeper is involved.

| edge | fired by | stack |
|---|---|---|
| pass on (gp rises) | ckp rise | nMOS ckp and a |
| dump on (gd rises) | ckp rise | nMOS ckp and ab |
| pass off (gp falls) | ckn fall | pMOS ckn and a |
| dump off (gd falls) | ckn fall | pMOS ckn and ab |

At a handover the outgoing dump and the incoming pass move on the ckp rise, and the outgoing pass and the incoming dump move on the ckn fall one gate later. Each path therefore has pass on before dump off and dump on before pass off, and the overlap is the common ckp-to-ckn delay rather than a per-path one. After the line stage three inverters taper to the 140 um pass and dump gates, so that the clock lines load small gates only. An edge passes the shared clock gates and then four per-path stages of 8 um or more.

The enable comes from a latch that is open while ckp is low. Path k's latch takes the input of ring stage k (q of stage k-1, gated by the ring length), so path k's window opens on the same clock edge as ring phase k and frame and load keep their place against it. The enables are taken from qb, one gate before q. Path 0 takes the q of the last stage in use, selected by the ring length, rather than d0, because d0 rises through three pMOS in series on the slow qb edge.

hold forces ckp high and ckn low in the ring. Each driver then puts seln onto its latch node through a transmission gate that overrides the latch's weak feedback, so with hold high path hsel passes and the others dump whether the clock runs, stops high or stops low, and the hold logic is off every timed stage.

## Attempts

| attempt | change | result (schematic, block deck ring unless stated) |
|---|---|---|
| 1 | cross-coupled NAND pair for ckp and ckn, buffered to the lines | the loop through the buffers took longer than half a slot at typ and ckp stayed high |
| 2 | feedback taken before the buffers | ckn still 130 ps behind its NAND, so the phases were inverted in effect |
| 3 | ckp and ckn from inverters, ckp fall weakened to close the falling-edge gap | ckp fell only to 0.3 V before the next edge and the enable latches never opened |
| 4 | ckp fall at full strength, one-gate gap accepted | works at typ; enables settle 0.12 slot (a) and 0.05 slot (ab) before the edge at N=4, typ; line edge 34.7 ps at typ |
| 5 | ckp as a pulse of three gates, so the latches open early | typ N=4: enables 0.27 and 0.20 slot, line edges 31.9 ps, skew under 0.2 ps; slow_hot N=4: enables settle after the edge, line edges 48 ps |
| 6 | line stage small, three inverters to a 48/112 um output stage, lighter clock lines | see the results below |
