# Retiming latch in the switch drivers

Every elk_swdrv now has a transmission gate between its input pin and the node `held`, which drives the input inverter and the xp pull-up as the pin did before. The gate is opaque while the path passes and transparent while it dumps, so a code that arrives during the path's own window reaches the switches only after the window. The driver keeps its crossing order because both of its stages still see one signal. While the gate is closed, `held` keeps the code on the driver's own gate capacitance. It never holds longer than one window, so it has no keeper.

Each elk_muxdrv makes the clock pair for its ten drivers. latchb is a NOR of the dump line gd and hold, and latch is its inverse. gd carries the 140 um dump gates, so the NOR's input adds about 2 % to its load and the pass and dump tapers stay matched. gd rises on the ckp edge that closes the window, one gate before gp falls, so the latch opens about as gp falls, and it closes after gd falls, 0.13 ns after gp rises at fast_cold and 0.34 ns at slow_hot. The routed logic's earliest code comes 0.28 ns (fast library) and 0.62 ns (slow library) after load[k]. With hold high, latch stays high and latchb low on every path, so the DC benches sweep codes as before. The sections below that name the NOR of xp describe the clock before this one.

| device | size | reason |
|---|---|---|
| XTN, nMOS half (elk_swdrv) | 1.2 um | widest that keeps ten gates and 20 fF of wire within 40 fF on latch |
| XTP, pMOS half (elk_swdrv) | 1.6 um | the same on latchb |
| XPI, XNI, input inverter (elk_swdrv) | 2.3 and 2.6 um | light on `held`, quick fall so that xn rises early |
| XNN, xn pull-down (elk_swdrv) | 2.2 um | lightens `inverse` and still lets xp rise well before xn falls |
| XMlba, NOR pull-down on gd (elk_muxdrv) | 3 um | opens the pMOS halves one gate after gd rises |
| XMlbb, NOR pull-down on hold | 0.5 um | static |
| XMlbc, XMlbd, NOR pull-up, hold and gd in series | 8 um each | closes the pMOS halves as gd falls |
| XMltn, XMltp, inverter to latch | 5 and 12 um | about 40 fF |
| Clatch, Clatchb | 20 fF each | estimated wire, about 100 um across both groups of five drivers at 0.2 fF/um |

The other driver devices keep their sizes (XPN 8 um, XPP 12 um, XNP 2 um). Ten drivers present 18.5 fF on latch and 19.1 fF on latchb, from the charge of one edge at typ, so each line carries 38.5 and 39.1 fF with the wire. Two MOSFETs in each of the 40 drivers and six in each of the four elk_muxdrv belong to the latch, and the whole circuit holds 924.

## Block deck

`benches/blocks/timing/swdrv_latch.sp` runs the ring at N=2 and 1220 MS/s with the clock star and four elk_muxdrv. Path 0 drives an elk_path with its ten drivers, and the other three paths drive their mux pairs as in the ring deck, with 19 fF of driver gates on each of their latch lines. Each driver input is fed through 1 kohm with 30 ps edges. In the windows that clock edges 5 and 7 open, the even drivers (binary cells 0 and 2, thermometer cells 4, 6 and 8) step 0.55 slot after the edge and the odd drivers step 50 ps after the next edge, in opposite directions, and every driver turns round in the second window. So every cell steps both ways, both early and late in the window.

You run it at one corner with

    benches/blocks/timing/run.sh benches/blocks/timing/swdrv_latch.sp slow_hot

It counts a failure when xp or xn of a driver moves by more than a tenth of the supply between gp rising and the later of the latch opening and gp falling to a tenth of the supply. It also counts a missing edge, a code step that does not fall inside the closed latch, a driver that does not settle after the latch opens and a mux line edge (20-80) slower than 35 ps. It prints the count, ends with exit status 1 when the count is not zero, and run.sh then fails.

For every driver it also prints the first and last crossing of half supply by xp and xn after the latch opened, and the level at which xp meets xn, as a fraction of the supply. A failed measurement of either counts as a failure.

## Results

Schematic, `benches/blocks/timing/run.sh benches/blocks/timing/swdrv_latch.sp CORNER`. Times are at half supply, and a negative time means before the gp edge. The latch opens when the first of its halves does. The held node is read from 30 ps after the latch has closed to 30 ps before it opens.

| figure | typ | fast_cold | slow_hot |
|---|---|---|---|
| failures | 0 | 0 | 0 |
| latchb rises, after gp rises (ps) | -17.8 | -13.2 | -27.8 |
| latch falls, after gp rises (ps) | 41.3 | 25.0 | 68.9 |
| latchb falls, after gp falls (ps) | -72.0 | -48.9 | -111.5 |
| latch rises, after gp falls (ps) | -40.1 | -28.3 | -59.5 |
| largest move of xp or xn before gp is below a tenth of the supply (mV) | 55.6 | 64.7 | 37.7 |
| first switch move after gp is below a tenth of the supply (ps) | 17.1 | 11.1 | 27.2 |
| latch opening to the first and last half-supply crossing (ps) | 162.1 to 239.9 | 118.9 to 173.2 | 233.6 to 357.6 |
| last half-supply crossing after gp falls (ps) | 167.9 | 124.3 | 246.0 |
| last half-supply crossing before the next window (ps) | 577.1 | 647.2 | 455.5 |
| latch opening to xp and xn settled, worst (ps) | 268.1 | 193.7 | 399.2 |
| switches settled before the next window, least (ps) | 549.0 | 626.7 | 413.9 |
| lowest level where xp meets xn (of the supply) | 0.814 | 0.801 | 0.838 |
| droop of the held node (mV, over the closed latch) | 3.3 over 721 ps | 6.3 over 734 ps | 6.5 over 698 ps |
| slowest gp or gd edge, 20-80 (ps) | 22.5 | 15.7 | 33.8 |

A deck with every latch tied transparent counts 40 failures at typ, one for each driver and window.

## Faster driver

With the first latch clock (a NAND of the taper node xp1 and holdn, latchb its inverse), the switches crossed half supply up to 403 ps after the latch opened at slow_hot. Of that, the latch pair itself took about 75 ps, because latch rose slowly into its 60 fF and latchb followed 72 ps behind it. A rising code must pass through the pMOS half, so it waited for latchb. The driver's three stages behind `held` took most of the rest, about 210 ps even with an ideal latch clock and gates ten times wider. Resizing the six driver devices alone, in a one-driver deck with the latch pair recorded from the block deck, gained no more than 25 ps. So the pair now leads gp instead of following it, and the sizes were trimmed afterwards.

Every row is from the block deck at slow_hot unless named. Times of the switches are at half supply.

| attempt | opening to first and last crossing (ps) | last crossing after gp falls (ps) | opening to settled (ps) | settled before the next window (ps) | last crossing before the next window (ps) | meeting level | first move after gp off (ps) | failures |
|---|---|---|---|---|---|---|---|---|
| NAND of xp1, first sizes | 252.9 to 403.0 | 382.3 | 438.2 | 294.1 | 329.3 | 0.794 | 132.4 | 0 |
| NOR of xp, first sizes | 237.0 to 379.4 | 267.9 | 414.5 | 398.1 | 433.3 | 0.795 | 26.6 | 0 |
| NOR of xp, first sizes, fast_cold | 119.8 to 179.6 | 130.9 | 196.6 | 623.6 | 640.6 | 0.753 | 10.6 | 0 |
| NOR of xp, XPI 2.3, XNI 2.6, XNN 2.2 um | 233.6 to 357.6 | 246.0 | 399.2 | 413.9 | 455.5 | 0.838 | 27.2 | 0 |

With the first latch clock and the first sizes, the deck at fast_cold gave 129.8 to 187.2 ps, a meeting level of 0.753 and a first move 59.5 ps after gp was off, and at typ 177.2 to 266.4 ps and 0.767. The new sizes raise the meeting level to 0.80 or more at every corner of the deck.

## Hold mode

With hold high every latch is transparent, so the DC benches sweep codes through it. The headroom and linearity runs were made with the NAND of xp1 and the first driver sizes, on the extracted elk_path and the other blocks as schematics. The hold deck was run again with the present clock.

| run | figures |
|---|---|
| `signoff sim -j 1 signoff/elk_loom.toml headroom --corner typ` | mux, switch and source margins 341.0, 129.0 and 230.0 mV, as before the latch |
| `signoff sim -j 1 --samples 2 signoff/elk_loom.toml linearity --corner typ` | INL 0.082 and 0.125 LSB, DNL 0.107 and 0.114 LSB, LSB 3.25 to 3.27 mV |
| `benches/blocks/timing/run.sh benches/blocks/timing/muxdrv_hold.sp typ` (schematic) | latch at least 1.19996 V and latchb at most 0.38 mV on every path for every hsel, and at DC with the clock stopped high and low, no errors |

The new devices move the kit's mismatch draws, which follow the netlist order, so a seed no longer draws what it drew before the latch.

## Failures and fixes

The first latch clock was a NAND of gp itself and holdn, with 0.5 um transmission gates. At typ latch rose 87 ps and latchb fell 163 ps after gp fell, and `held` charged slowly through the narrow gates, so the thermometer cells settled 445 ps after the latch opened and 217 ps before the next window. The gates were widened to the 40 fF limit, which took the worst settling to 307 ps at typ, but at slow_hot the latch still opened 100 ps after gp fell and the switches settled 145 ps before the next window.

A NOR of xp2 and hold, with latch as its inverse, moved latchb with gp. The inverter behind it left latch 150 to 220 ps behind gp at slow_hot, depending on the sizes, so the nMOS halves were still on when the early code step arrived, and up to 0.24 V of the new code leaked into `held`. The NAND of xp1 puts the nMOS halves first. They close 8 to 24 ps before gp rises and open 9 to 21 ps before gp falls, and the switches still move 59 ps or more after gp is off.

The NAND of xp1 left the switches too slow at slow_hot, as described under Faster driver. The fix is the NOR of xp with latch as its inverse, which opens both halves ahead of gp. The same arrangement failed when it was taken from xp2, two stages later, because latch then lagged gp by 150 to 220 ps.

## Still open

Measured from the latch opening, the last crossing at slow_hot is 358 ps, not the 250 ps that was sought, because the opening itself moved 111 ps ahead of gp. From gp falling it is 246 ps, and the switches settle 414 ps before the next window at N=2. These are block-deck figures at N=2 and the whole-circuit benches (func, settle) have not been run with this clock.

The first switch moves only 11 ps after gp is off at fast_cold, and xp or xn has moved up to 65 mV by then. Mismatch between the taper and the drivers was not simulated, so you should check this lead with samples before relying on it.

The nMOS halves now close up to 69 ps after gp rises at slow_hot. A code that changes at the pins in the first 70 ps of the path's own window would reach `held`. In the deck the earliest step comes 0.55 slot after the window edge.

## Latch clock from gd

The NOR of xp, like the NAND of xp1 before it, hung its input on the pass line's taper and not on the dump line's. In the whole circuit at slow_hot that moved gp against gd, and with it the next handover against the slot-end reading: settle read 1.03 LSB at slow_hot with the NAND of xp1 (0.35 LSB before the latch). The same dump-line load added to xd1 as a dummy took it to 0.63 LSB, and a clock from gd, which leaves both tapers alone, to 0.545 LSB. What was left came from the dumped path's code step, which now lands in the next slot every time: its kick on the gate line vbn outlasts the slot, and the gate line's decoupling went from 5.4 to 21.6 pF (elk_bias), which took settle to 0.483 LSB at slow_hot.

All figures are `signoff sim signoff/elk_loom.toml BENCH --corner CORNER`, schematic blocks with the extracted path.

| clock and driver | settle, slow_hot (LSB) | settle, typ (LSB) | code_margin_ps, slow_hot |
|---|---|---|---|
| NAND of xp1, first sizes, 5.4 pF | 1.027 | 0.327 | 309.8 |
| NAND of xp1, first sizes, 21.6 pF | 0.957 | 0.247 | |
| NAND of xp1 with a matched dummy on xd1, first sizes, 5.4 pF | 0.631 | | |
| NOR of gd, first sizes, 5.4 pF | 0.545 | | 305.5 |
| NOR of gd, first sizes, 21.6 pF | 0.481 | 0.150 | |
| NOR of gd, new sizes, 5.4 pF | 0.533 | | 329.6 |
| NOR of gd, new sizes, 21.6 pF (adopted) | 0.483 | 0.140 | |

The adopted design reads 0.286 LSB at slow_cold and 0.146 LSB at fast_cold.

## Code margin

The code_margin row asks for the last switch edge 400 ps before the path's next window. At N=2 on slow_hot, where a path dumps for one slot, the three attempts above read 309.8, 305.5 and 329.6 ps. The NOR of xp, which opens the latch 110 ps before gp falls, gave 455.5 ps from the last crossing to the next window in the block deck, but it is the clock that loaded the pass line's taper. The driver's three stages take about 210 ps behind `held` even with an ideal latch clock, so the row stands in `signoff/pending` with its best figure.

## Block deck with the gd clock

With the gd clock the block deck counts no failure at typ and fast_cold. At slow_hot it counts 22: the even drivers step 0.55 slot after the clock edge, about 126 ps after gp rises, and the gd-clocked latch closes only 337 ps after gp rises there, so their falling steps pass into `held` before the latch has closed. The routed logic's earliest code at the slow corner comes 0.62 ns after load[k], well after the closing, so func does not see it, but the deck's case is kept as it is and listed in `signoff/pending` as swdrv_latch_slow_hot.
