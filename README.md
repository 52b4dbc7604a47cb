# elk-loom

elk-loom is the transmit DAC of a software-defined radio chip on IHP SG13G2. It is a six-bit
current-steering DAC whose four identical paths run at fs/N, and an nMOS analog multiplexer
hands the output to one path for each slot of 1/fs. It places one 6 MHz UHF television channel
(centres 474 to 850 MHz on an 8 MHz raster) on a 100-ohm differential line. The path number N
(2, 3 or 4) and the clock are chosen for each channel so that no interleaving tone falls inside
it, which is the point of the design: the interleaving errors stay untrimmed and are moved out
of the channel instead of being calibrated away.

```
 samples --> elk_demux (SystemVerilog) --code[4][10]--> elk_swdrv x10 per path (latch) --+
       ^ frame, load[3:0]                                          ^ latch, latchb       v
 clk --> elk_ring (TSPC ring, ckp/ckn) --enables--> elk_muxdrv (retimed) --gp, gd--> elk_path x4 --> outp/outn
 nsel -----^        hold, hsel[1:0] --------------------^                                ^             |
 iref --> elk_bias (replica stack) --- vbn ----------------------------------------------+  elk_load (2 x rppd 50 ohm)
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
| `make floorplan` | the top-level floorplan, its branch table and `doc/floorplan.png` |
| `make plan` | the mode, the tones and the image of every channel centre |
| `make tone CH=850` | the transistor tone at one corner, every spur labelled |
| `make flow` | elk_demux through the stock OpenROAD flow, timed in every mode at the slow and fast corners |
| `make model CH=666` | the model characterised at one corner over every channel centre, with the spur table of one |
| `make sim BENCH=func` | one bench at one corner |
| `make corners` | the crossed corners, written to `doc/corners.md` |
| `make datasheet` | `doc/datasheet.md` and its plots from the sign-off runs |

In the clean-clone run of `.ci/run` (empty HOME, 8 cores) with the latches at the switches and the
loads at the window openings, every row of the specification was met except the model's
agreement on one tone sample, and the project's code_margin row was missed at the slow corners.
Both stand in `signoff/pending`. Worst figures over the corners and mismatch samples, transistors
with the drawn path extracted and the other blocks as schematics, unless named:

| row | limit | worst |
|---|---|---|
| INL, DNL (20 samples) | 0.5, 0.4 LSB | 0.143, 0.128 LSB |
| settle, N=4 | 0.5 LSB | 0.483 LSB (slow_hot), 0.140 at typ |
| function, every mode | 1 LSB | 0.127 LSB (slow_cold) |
| full-scale current | 3.6 to 4.4 mA | 3.86 to 4.33 mA |
| headroom margins, mux, switch, source | 0 mV | 339, 113, 59 mV |
| code margin at the switches (project row) | 400 ps | 318 ps (slow_cold, open), 505 ps at typ |
| interleaving tone at 850 MHz, error record (output less the ideal codes), 5 mismatch samples at typ only | -40 dBc | -46.48 dBc, 87 MHz outside the channel |
| interleaving tone at 666 and 474 MHz, model (10 samples) | -40 dBc | -47.22 and -47.47 dBc |
| in-channel SNDR, model, every centre (10 samples) | 52 dB, stretch 55 dB | 56.74 dB |
| harmonic spur at 850 MHz | -38 dBc | -43.19 dBc |
| supply current, typ | 40 mA | 26.70 mA |
| model minus transistors, interleaving tone at 850 MHz (5 samples) | within 3 dB | -3.38 dB (sample 5, open) to +0.48 dB |
| logic bench, reset test | 0 | 0, 0 |

Both records of the tone bench are the mean of the output over each sixteenth of a slot, and the
model carries each path's dynamic offset and gain and each side's edges against its current
(doc/notes/model-agreement.md). With the latch at the switches the model's largest interleaving
tone at 850 MHz reads 3.38 dB below the transistors' on one of the five samples, which stands
open in `signoff/pending`. At N=2 on the slow corners the switches settle about 320 to 340 ps
before the path's next window against the 400 ps of the code_margin row, also open
(doc/notes/timing-switch-latch.md). The routed logic leaves the code pins 0.62 to 0.77 ns after
load[k] on the slow library and meets its setup and hold bounds in every mode
(doc/notes/flow-timing.md, doc/notes/timing-code-delay.md).

The block decks of the timing give, on the schematic with the top level's clock branches of the
first drawing's floorplan: mux gate edges 20-80 in 22.0 ps at typ and 33.1 ps at slow_hot (budget
35 ps), a spread of the worst line edge over the paths of 0.06 to 0.13 ps across the corners
(budget 1 ps), and a 1-sigma spread of each line edge over ten seeds at typ of 0.8 to 1.7 ps
against the four-path mean (budget 0.8 ps, missed, listed in `signoff/pending`). The crossed
corners in `doc/corners.md` come from a run before the routed code delay, the model, the redrawn
path, the top-level branches and the latches were in, and have not been run on this design.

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
Every pin leaves on the bottom edge, vss on TopMetal1. The cell is 112.5 um by 108.8 um.

Every wire, via array and contact group that carries DC current is drawn for twice its worst
current, and the source rail holds the unit sources within 1 mV of the vss pin. `make layout`
prints the current table that the script builds from what it drew, and stops when a share
passes half of the kit's limit or a net's drop passes its budget. The note
`doc/notes/layout-current.md` has the drawing, the budgets and the resistive extraction. The
table's figures, at the kit's largest sheet and via resistance:

| check | drawn | budget |
|---|---|---|
| largest share of the kit's limit | 41 % (outp, outn and vdd lines) | 50 % |
| rise of the unit sources over the vss pin | 0.74 mV | 1 mV |
| spread of the unit sources | 0.11 mV | 0.5 mV |
| drain wiring, worst unit to its switch | 6.49 mV (drain9) | 7 mV |
| np, nn, switch to mux source | 7.19, 7.22 mV | 8 mV |
| outp, outn, vdd, mux drain to pin | 7.70, 7.26, 6.67 mV | 8 mV |
| np riser against nn riser | 0.297 against 0.154 ohm | within 0.2 ohm |

Extracted once with resistance, outside CI, a held path's full scale falls by 0.87 % at typ and
1.03 % at slow_cold against the capacitance-only extraction (aim 1 %, listed in
`signoff/pending`), against 16.8 % and 19.0 % in the first drawing. The nominal INL rises by
0.012 and 0.014 LSB, and the source margin at slow_hot reads 54.5 mV.

Magic writes each finger as a device of its own, 410 in one path, which made every
whole-circuit transient about three times slower. `layout/merge_fingers.py` merges fingers on
the same nets and of the same size into one instance with m, named as in the schematic, and
keeps every extracted capacitance. Both configurations simulate that netlist, and signoff checks
that it matches the schematic and holds Magic's capacitance. The wiring that the drawing adds,
from the same `make layout` run, against the first drawing's and the estimates that the schematic carried before:

| net | extracted wire (fF) | first drawing (fF) | schematic estimate (fF) |
|---|---|---|---|
| np, nn | 184.7, 194.6 | 93.7, 96.7 | 20 |
| outp, outn (one path) | 93.0, 100.3 | 48.4, 52.1 | 10 |
| drain0, drain1, drain2 | 19.3, 29.1, 36.1 | 11.1, 16.5, 21.6 | 4, 6, 10 |
| drain3 to drain9 | 59.2 to 66.8 | 35.3 to 38.5 | 18 |

Most of the capacitance on np and nn sits in the mux fingers, whose stripes and the source and
drain bands across them interleave, which the estimates left out. About 26 fF of it couples np
into outp and nn into outn through the pass device, and as much again into the opposite output
through the off copy.

## The top level

The four slices sit in the quadrants of a square of 316 um, mirrored about both axes, with the
ring and the bias at the centre (doc/floorplan.md, drawn by `make floorplan`). ckp and ckn reach
the four `elk_muxdrv` through a star of equal Metal3 branches, each slice's outp and outn join
the others at the centre through equal TopMetal1 branches, and vbn reaches each slice through
an equal Metal4 branch. Until the top level is drawn, `elk_dac` carries each branch as an
estimated series resistance and capacitance (`circuits/elk_wires.spice`): 10.0 ohm and 23 fF on
each clock branch, 0.59 ohm and 46 fF on each output branch, 0.57 ohm and 44 fF from the centre
to the pads, and 12.4 ohm and 28 fF on each vbn branch.

On the schematic ring deck with the first drawing's shorter branches, the worst systematic skew
of a line edge against the four-path mean is 0.03 to 0.08 ps over the corners with equal
branches (budget 1 ps), and 0.14 ps at typ with one clock branch 20 % longer
(doc/notes/timing-star-branches.md).

## The model

`elk_loom/model.py` is a numpy model of the whole DAC. Each path has the current of every source
cell and an offset. Each output side of a path switches its own current on and off at edges that
move with the current it carries, through the output pole, and each output side's resistance moves
with that current too. What a path delivers in its slot beyond its DC level enters as that path's
dynamic offset and gain. The record is the mean over each sixteenth of a slot, as the transistor
tone record is, so the zero-order hold and its sinc droop are in it and an edge shift finer than
the grid still shows. Noise enters
the in-channel SNDR as a density taken from `.noise` of a held path, which is an estimate,
because ngspice has no periodic noise analysis.

The model takes its parameters from short runs of the same netlist at the corner and seed of the
bench that calls it: the linearity deck's DC sweep of each held path, an AC and `.noise` run of the
output, and a transient of a few frames in each mode that holds two static codes in turn
(`elk_loom/characterise.py`). The transient gives each side's edges against its current from the
pass devices' currents, and each path's mean slot output against its DC level at both codes gives
its dynamic offset and gain. A crossing or a sweep point that is missing stops the run. The
model bench prints what it was given and, for every channel centre, the in-channel SNDR and the
largest interleaving tone. In-channel SNDR counts the DAC's own error in the channel, from the
error record, plus the six-bit quantisation noise taken as white through the same hold, so an
ideal six-bit DAC reads 56.8, 57.9 and 58.7 dB at N=2, 3 and 4 (a six-bit tone swings 31.5 LSB
each side of mid-scale, 0.14 dB less than the textbook 32).
On each mismatch sample the tone bench runs the model on its own codes and prints `agreement_db`,
the model's largest interleaving tone less the transistors'. The nominal tone runs do not
characterise the model, which no row judges there. The 188-slot transistor record has 10 MHz
bins, so the tone bench requires every error tone above -60 dBc to lie on a bin that the plan
predicts and prints the plan's clearance only then; the model's 6144-slot records measure the
clearance from the error spectrum.

## Codes at the switches

Each switch driver has a latch ahead of it, a transmission gate into the driver's input node,
which is opaque while its path passes and transparent while the path dumps. elk_muxdrv clocks
the ten latches of its path from the pass line's taper, so they close as the window opens and
open as it closes, and hold keeps every latch transparent so that the DC benches sweep codes.
load[k] rises at the opening of window k, so elk_demux presents the code of path k's next window
while path k still passes, and the switches move only after the window has closed, at a time
that does not depend on the logic's delay wherever the code arrives before the latch opens.
func reads `code_margin_ps`, the least time from the last edge at a path's switch gates to the
opening of that path's next window, against 400 ps (doc/notes/timing-switch-latch.md).

## The logic

elk_demux writes the N samples of a frame into its rank on frame, in the middle of slot N-2, and
decodes them. Paths 0 to N-2 load their code on load[k], and path N-1 from a shadow copied on
load[0], so every register transfer keeps about 1.5 slots. The sample N·j+k written on frame
edge j plays in the slot of path k that starts N+k+1.5 slots after that edge. A path that is not
in use is held at code 0 through its register's reset. `elk_loom/logic_bench.py` checks it in
Verilator against a Python model in every mode, through resets and changes of nsel, with a
latency check, and runs a reset test in Icarus that counts every unknown output bit.
`make flow` takes it through the kit's stock OpenROAD flow with the sg13g2_stdcell libraries and
times each mode at the slow and fast corners with a 5 % derate. The routed delay from a load pin
to a code pin sets the d_cosim output delay of the benches at each supply.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with OSDI, Verilator, Icarus Verilog,
Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`, KLayout, Magic,
Python 3 and the `signoff` command. `signoff` is the project's sign-off tool: it simulates every bench at the
corners of the specification and judges each figure. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

Run the whole sign-off of both configurations (this builds the logic library and the layout
first):

    pip install -r requirements.txt && make signoff

Run the tests of the measurement scripts, the frequency plan and the patterns:

    make test

The other targets are in the table under Results. `make corners` runs the crossed corners of
the specification's ranges outside CI, in about 30 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; elk_slice and elk_dac are wiring only, and elk_wires holds the top level's estimated branches |
| rtl | elk_demux |
| benches | ngspice testbenches of the sign-off, and block benches under blocks |
| elk_loom | frequency plan, patterns, measurement scripts, the model and its characterisation, the logic bench, the flow script and the datasheet generator |
| flow | the flow set-up and the timing constraints of elk_demux in each mode |
| layout | the drawing script of elk_path, its extraction set-up, the finger merge and the floorplan script |
| signoff | the two sign-off configurations, the locked limits and the open items |
| doc | design review, design notes, crossed corners and the layout picture |
| tests | tests of the scripts, and the planted faults under faults |
