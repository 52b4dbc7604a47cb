# Retiming latch in the switch drivers

Every elk_swdrv now has a transmission gate between its input pin and the node `held`, which drives the input inverter and the xp pull-up as the pin did before. The gate is opaque while the path passes and transparent while it dumps, so a code that arrives during the path's own window reaches the switches only after the window. The driver keeps its crossing order because both of its stages still see one signal. While the gate is closed, `held` keeps the code on the driver's own gate capacitance. It never holds longer than one window, so it has no keeper.

Each elk_muxdrv makes the clock pair for its ten drivers. latch is a NAND of the taper node xp1 and holdn, and latchb is its inverse. Both are taken from the taper rather than from gp, so gp carries no extra load and the pair moves with gp rather than one or two gates behind it. With hold high, latch stays high and latchb low on every path, so the DC benches sweep codes as before.

| device | size | reason |
|---|---|---|
| XTN, nMOS half (elk_swdrv) | 1.2 um | widest that keeps ten gates and 20 fF of wire within 40 fF on latch |
| XTP, pMOS half (elk_swdrv) | 1.6 um | the same on latchb |
| XMlta, XMltb, NAND pull-down (elk_muxdrv) | 6 um each | closes the nMOS halves before gp rises, two in series into about 60 fF |
| XMltc, NAND pull-up on xp1 | 6 um | opens the nMOS halves as gp falls |
| XMltd, NAND pull-up on holdn | 0.5 um | static |
| XMlbn, XMlbp, inverter to latchb | 5 and 10 um | about 50 fF |
| Clatch, Clatchb | 20 fF each | estimated wire, about 100 um across both groups of five drivers at 0.2 fF/um |

Ten drivers present 18.5 fF on latch and 19.1 fF on latchb, from the charge of one edge at typ, so each line carries 38.5 and 39.1 fF with the wire. The circuit now has 920 MOSFETs: two more in each of the 40 drivers and six more in each of the four elk_muxdrv.

## Block deck

`benches/blocks/timing/swdrv_latch.sp` runs the ring at N=2 and 1220 MS/s with the clock star and four elk_muxdrv. Path 0 drives an elk_path with its ten drivers, and the other three paths drive their mux pairs as in the ring deck, with 19 fF of driver gates on each of their latch lines. Each driver input is fed through 1 kohm with 30 ps edges. In the windows that clock edges 5 and 7 open, the even drivers (binary cells 0 and 2, thermometer cells 4, 6 and 8) step 0.55 slot after the edge and the odd drivers step 50 ps after the next edge, in opposite directions, and every driver turns round in the second window. So every cell steps both ways, both early and late in the window.

You run it at one corner with

    benches/blocks/timing/run.sh benches/blocks/timing/swdrv_latch.sp slow_hot

It counts a failure when xp or xn of a driver moves by more than a tenth of the supply between gp rising and the later of the latch opening and gp falling to a tenth of the supply. It also counts a missing edge, a code step that does not fall inside the closed latch, a driver that does not settle after the latch opens and a mux line edge (20-80) slower than 35 ps. It prints the count, ends with exit status 1 when the count is not zero, and run.sh then fails.

## Results

Schematic, `benches/blocks/timing/run.sh benches/blocks/timing/swdrv_latch.sp CORNER`. Times are at half supply, and a negative time means before the gp edge. The held node is read from 30 ps after the latch has closed to 30 ps before it opens.

| figure | typ | fast_cold | slow_hot |
|---|---|---|---|
| failures | 0 | 0 | 0 |
| latch falls, after gp rises (ps) | -14.0 | -7.9 | -23.8 |
| latchb rises, after gp rises (ps) | 27.4 | 19.3 | 43.1 |
| latch rises, after gp falls (ps) | -13.5 | -9.3 | -20.7 |
| latchb falls, after gp falls (ps) | 31.8 | 20.3 | 52.1 |
| largest move of xp or xn before the latch opens (mV) | 18.9 | 26.6 | 14.7 |
| first switch move after gp is below a tenth of the supply (ps) | 87.4 | 59.5 | 132.4 |
| latch opening to xp and xn settled, worst (ps) | 289.6 | 204.2 | 438.2 |
| switches settled before the next window, least (ps) | 474.4 | 579.2 | 294.1 |
| droop of the held node (mV, over the closed latch) | 9.8 over 788 ps | 3.1 over 777 ps | 15.7 over 804 ps |
| slowest gp or gd edge, 20-80 (ps) | 22.5 | 15.8 | 33.8 |
| CPU time (s) | 97 | 108 | 114 |

The slowest mux line edge at slow_hot is 33.51 ps in the same deck with the six latch clock devices taken out, so the latch clock adds 0.3 ps. A deck with every latch tied transparent counts 40 failures at typ, one for each driver and window.

## Hold mode

With hold high every latch is transparent, so the DC benches sweep codes through it. These runs use the extracted elk_path and the other blocks as schematics:

| run | figures |
|---|---|
| `signoff sim -j 1 signoff/elk_loom.toml headroom --corner typ` | mux, switch and source margins 341.0, 129.0 and 230.0 mV, as before the latch |
| `signoff sim -j 1 --samples 2 signoff/elk_loom.toml linearity --corner typ` | INL 0.082 and 0.125 LSB, DNL 0.107 and 0.114 LSB, LSB 3.25 to 3.27 mV |
| `benches/blocks/timing/run.sh benches/blocks/timing/muxdrv_hold.sp typ` (schematic) | latch at least 1.1998 V and latchb at most 4 uV on every path for every hsel, and at DC with the clock stopped high and low, no errors |

The new devices move the kit's mismatch draws, which follow the netlist order, so a seed no longer draws what it drew before the latch.

## Failures and fixes

The first latch clock was a NAND of gp itself and holdn, with 0.5 um transmission gates. At typ latch rose 87 ps and latchb fell 163 ps after gp fell, and `held` charged slowly through the narrow gates, so the thermometer cells settled 445 ps after the latch opened and 217 ps before the next window. The gates were widened to the 40 fF limit, which took the worst settling to 307 ps at typ, but at slow_hot the latch still opened 100 ps after gp fell and the switches settled 145 ps before the next window.

A NOR of xp2 and hold, with latch as its inverse, moved latchb with gp. The inverter behind it left latch 150 to 220 ps behind gp at slow_hot, depending on the sizes, so the nMOS halves were still on when the early code step arrived, and up to 0.24 V of the new code leaked into `held`. The NAND of xp1 puts the nMOS halves first. They close 8 to 24 ps before gp rises and open 9 to 21 ps before gp falls, and the switches still move 59 ps or more after gp is off.

## Still open

At slow_hot the switches settle 294 ps before the next window at N=2, against the budget of 400 ps. The transmission gate itself costs most of it. With the latch held open, a thermometer cell's driver takes 364 ps from its input step to xp settled at slow_hot, against 227 ps for the driver without the gate (schematic, a short deck of both drivers into elk_path loads, 1 kohm source with 30 ps edges). In the same deck the gate lowers the crossing of that cell's xp and xn on a falling code from 0.92 V to 0.86 V. A narrower xp pull-up speeds `held` (323 ps with 8 um, 303 ps with 6 um) but drops the crossing further, to 0.76 V and 0.67 V, so it was not adopted. Wider gates need more than 40 fF on the latch pair.
