# elk-loom

elk-loom is the transmit DAC of a software-defined radio chip on IHP SG13G2. It is a six-bit
current-steering DAC whose four identical paths run at fs/N, and an nMOS analog multiplexer
hands the output to one path for each slot of 1/fs. It places one 6 MHz UHF television channel
(centres 474 to 850 MHz on an 8 MHz raster) on a 100-ohm differential line. The path number N
(2, 3 or 4) and the clock are chosen for each channel so that no interleaving tone falls inside
it, which is the point of the design: the interleaving errors stay untrimmed and are moved out
of the channel instead of being calibrated away.

```
 samples --> elk_demux (SystemVerilog) --code[4][10]--> elk_swdrv x10 per path --+
       ^ frame, load[3:0]                                                        v
 clk --> elk_ring (TSPC ring, ckp/ckn) --enables--> elk_muxdrv (retimed) --> elk_path x4 --> outp/outn
 nsel -----^        hold, hsel[1:0] --------------------^                        ^             |
 iref --> elk_bias (replica stack) --- vbn --------------------------------------+  elk_load (2 x rppd 50 ohm)
```

## Results

The datasheet, `doc/datasheet.md`, lists every row of the specification at every corner with the
run and the view behind each figure, and its main curves. `make datasheet` writes it from the
finished `signoff run` of both configurations in build/signoff (`make datasheet RUNS=DIR` reads
the run folders elk_loom and elk_path under DIR instead).

| target | what it does |
|---|---|
| `make signoff` | the whole sign-off of both configurations, after logic and layout |
| `make test` | the tests of the measurement scripts, the plan, the patterns and the datasheet |
| `make logic` | the Verilator library of elk_demux for d_cosim |
| `make layout` | the drawn path, its extraction and the layout picture |
| `make plan` | the mode, the tones and the image of every channel centre |
| `make tone CH=850` | the transistor tone at one corner, every spur labelled |
| `make model CH=666` | the model characterised at one corner over every channel centre, with the spur table of one |
| `make sim BENCH=func` | one bench at one corner |
| `make corners` | the crossed corners, written to `doc/corners.md` |
| `make datasheet` | `doc/datasheet.md` and its plots from the sign-off runs |

The settle row at typ reads 0.490 LSB on the extracted path and 0.566 LSB on the schematic (a
`signoff sim --schematic` run of the same design at typ, without any wire load), because the off
copies of the pass devices cancel coupling that only the extracted fingers carry. The block
decks of the timing give, on the schematic: mux gate edges 20-80 in 22.0 ps at typ and 33.1 ps at
slow_hot (budget 35 ps), systematic skew of the worst line edge 0.03 to 0.14 ps across the
corners (budget 1 ps), and a 1-sigma spread of each line edge over ten seeds at typ of 0.9 to
2.8 ps against the clock and 0.8 to 1.7 ps against the four-path mean (budget 0.8 ps, missed,
listed in `signoff/pending`). The crossed corners are in `doc/corners.md`.

The clean-clone run of `.ci/run` (empty HOME, 8 cores) took 4348 s of wall time and 294
CPU-minutes (user time, from `time`; the run's own CPU print read zero and is mended), against
the aim of 30 minutes and 200 CPU-minutes. Other simulations shared the 8 cores during that run,
so the wall time is longer than the run alone would take. Wall time of each run there: tone 17.5
to 26.2 minutes (9 runs), func 15.6 to 19.1 (4), settle 11.8 to 15.5 (4) and 6.7 to 9.2 in the
elk_path configuration (4), linearity 1.5 to 4.8 (20 samples), headroom 0.6 to 1.2 (4).

## Frequency plan

| N | fs (MS/s) | slot (ps) | channel centres (MHz) |
|---|---|---|---|
| 2 | 1220 | 819.7 | 474 to 530 |
| 3 | 1580 | 632.9 | 538 to 706 |
| 4 | 1880 | 531.9 | 714 to 850 |

A centre fc is clean for N paths when it lies in ((N-1)/(2N)·fs + 3 MHz, (fs - 156 MHz)/2).
Offset tones fall at k·fs/N and gain and timing tones at ±fc + k·fs/N. `make plan` prints the
mode, the tones and the image of every channel centre.

## Ports of elk_dac

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | fs, through 50 ohm with 30 ps edges in the testbenches |
| nsel1, nsel0 | input | N = 2 (00), 3 (01) or 4 (10, 11) |
| hold, hsel1, hsel0 | input | static test mode: with hold high, path hsel passes and the others dump |
| iref | input | 127 uA reference current |
| c00 to c39 | input | code of path k on c{k}0 to c{k}9: the 1, 2 and 4 unit cells, then seven thermometer cells of 8 units; a 1 steers the cell to outn |
| frame, load0 to load3 | output | clocks for elk_demux |
| outp, outn | output | V(outp) - V(outn) rises with the code; 50 ohm rppd per side to vdd inside |

## The drawn path

![elk_path](doc/elk_path_layout.png)

`layout/elk_path.py` draws one path with KLayout and the kit's PCells, and `make layout` writes
`build/layout/elk_path.gds` and the picture above. The 63 source units and a spare fill the
middle 8 by 8 of a 10 by 10 array, whose outer ring holds dummy units and the two keep-alive
sources of each side. Each thermometer cell has two units in every quadrant, point-symmetric
about the centre. The drain tracks run straight down the columns to one row of switch pairs in
cell order. Below it, each side's pass (A) and dump (B) devices are interleaved ABBA between the
two halves of an always-off copy of the pass device (C) whose drain is on the opposite output, so
that the coupling of np and nn through the pass device's fingers reaches both outputs alike.
Every pin leaves on the bottom edge. The cell is 110.5 um by 83.1 um.

Magic writes each finger as a device of its own, 410 in one path, which made every
whole-circuit transient about three times slower. `layout/merge_fingers.py` merges fingers on
the same nets and of the same size into one instance with m, named as in the schematic, and
keeps every extracted capacitance. Both configurations simulate that netlist, and signoff checks
that it matches the schematic and holds Magic's capacitance. The wiring that the drawing adds,
from the same `make layout` run, against the estimates that the schematic carried before:

| net | extracted wire (fF) | schematic estimate (fF) |
|---|---|---|
| np, nn | 93.7, 96.7 | 20 |
| outp, outn (one path) | 48.4, 52.1 | 10 |
| drain0, drain1, drain2 | 11.1, 16.5, 21.6 | 4, 6, 10 |
| drain3 to drain9 | 35.3 to 38.5 | 18 |

Most of the capacitance on np and nn sits between the Metal1 stripes inside the PCell fingers,
which the estimates left out. About 16 fF of it couples np into outp and nn into outn through
the pass device, and as much again into the opposite output through the off copy.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with OSDI, Verilator, KLayout, Magic,
Python 3 and the `signoff` command. `signoff` is the project's sign-off tool: it simulates every bench at the
corners of the specification and judges each figure. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

Run the whole sign-off of both configurations (this builds the logic library and the layout
first):

    pip install -r requirements.txt && make signoff

Run the tests of the measurement scripts, the frequency plan and the patterns:

    make test

Other targets: `make plan`, `make tone CH=850` (the transistor tone at the typical corner, every
spur labelled as harmonic, offset or gain/timing), `make layout`, `make corners` (the crossed
corners of the specification's ranges, about 30 minutes on 8 cores, outside CI, written to
`doc/corners.md`) and `make sim BENCH=func` for one bench at one corner while designing.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; elk_slice and elk_dac are wiring only |
| rtl | elk_demux |
| benches | ngspice testbenches of the sign-off, and block benches under blocks |
| elk_loom | frequency plan, patterns and measurement scripts |
| layout | the drawing script of elk_path, its extraction set-up and the finger merge |
| signoff | the two sign-off configurations, the locked limits and the open items |
| doc | design review, design notes, crossed corners and the layout picture |
| tests | tests of the scripts, and the planted faults under faults |
