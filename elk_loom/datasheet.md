{{generated}}

# elk-loom datasheet

elk-loom is a six-bit current-steering transmit DAC on IHP SG13G2. Its four identical paths
each run at fs/N, and an nMOS analog multiplexer hands the output to one path for each slot of
1/fs, so the DAC is interleaved over N = 2, 3 or 4 paths. It places one 6 MHz UHF television
channel, centred on an 8 MHz raster from 474 to 850 MHz, onto a 100-ohm differential line. The
path number and the clock are chosen for each channel so that no interleaving tone falls inside
it. The gain, offset and timing errors between the paths are not trimmed, and their tones are
kept outside the channel instead.

Each path holds a unit array of seven thermometer cells of 8 units and binary cells of 4, 2 and
1 units (4 mA full scale), one nMOS switch pair per cell and one multiplexer pair per side. A
replica-stack mirror biases every path from iref, and a ring of dynamic flip-flops makes the
slot phases from the clock. The demultiplexer elk_demux is the only logic.

## Ports of elk_dac

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | sample clock at fs |
| nsel1, nsel0 | input | path number N, see the modes below |
| hold, hsel1, hsel0 | input | static test mode: with hold high, path hsel passes and the others dump |
| iref | input | 127 uA reference current into the bias |
| c00 to c39 | input | code of path k on c{k}0 to c{k}9: the 1, 2 and 4 unit cells, then seven thermometer cells of 8 units; a 1 steers the cell to outn |
| frame, load0 to load3 | output | clocks for elk_demux |
| outp, outn | output | V(outp) - V(outn) rises with the code; 50 ohm rppd per side to vdd inside |

## Ports of elk_demux

| port | direction | use |
|---|---|---|
| rst_n | input | asynchronous reset, active low; clears every code to 0 |
| nsel[1:0] | input | the same path number as elk_dac |
| frame | input | from elk_dac; writes the N samples into the rank |
| load[3:0] | input | from elk_dac; load[k] moves the rank entry into the code of path k |
| samples[3:0][5:0] | input | N samples a frame, sample k for path k |
| code[39:0] | output | to c00 to c39 of elk_dac, ten bits a path |

## Modes

| nsel1, nsel0 | N | fs (MS/s) | slot (ps) | channel centres (MHz) |
|---|---|---|---|---|
{{modes}}

The paths beyond N are dumped to vdd on both sides and elk_demux holds their code at 0. With
hold high the multiplexer lines stop switching, path hsel (0 to 3) passes its current to the line
and every other path dumps. Every switch latch is transparent in this mode, so a code reaches
the switches as soon as it is applied. The static testbenches measure each path alone in this
mode.

## Frequency plan

Offset tones fall at k·fs/N, and gain and timing tones at ±fc + k·fs/N, folded into the first
Nyquist band. A centre fc is clean for N paths when it lies in ((N-1)/(2N)·fs + 3 MHz,
(fs - 156 MHz)/2). The lower bound keeps every interleaving tone out of the channel, and the
upper bound keeps the image at fs - fc at least 150 MHz above the channel edge, where the line
filter outside this IP removes it. The plan takes the smallest N whose range holds the channel.
The clearance below is the distance from the channel edge to the nearest interleaving tone.
`make plan` prints the same tables.

{{plan}}

## Using it

Drive clk at the fs of the mode through a source of about 50 ohm with edges of about 30 ps, and
feed iref with 127 uA into the bias. Set nsel1 and nsel0 for the channel and keep hold low. The
outputs need the line and its pads beside the internal 50-ohm resistors, which the testbenches
model as 50 ohm per side to vdd and 200 fF per side.

elk_dac times the logic. On every frame edge elk_demux takes N new samples, and the sample of
path k then plays in the slot of path k that starts N + k + 1.5 slots after that edge. load[k]
rises as window k opens and moves the next code of path k into its register during that
window. A latch ahead of each switch driver holds the code at the switches while its path
passes, and lets it through while the path dumps, so the code lines may change at any time in
the path's own window. Path N-1 takes its code from a copy made on load[0], because frame
rewrites the rank before load[N-1] arrives. Change the
samples just after a frame edge, so that they are stable at the next one. rst_n clears every
code to 0. A change of nsel needs no reset, because the paths that drop out show code 0 at once.

## Results

{{runs}}

Each row of the specification is listed at every corner. A figure is as the run printed it. The
samples column gives the worst of the mismatch samples, which are drawn at the typical corner
only. A row marked n/a is not judged at that corner, and a stretch row gates nothing, so its
figures are shown as printed and not judged. The view names the netlist behind the
figure. The transistor rows simulate the drawn elk_path, extracted, with every other block as its
schematic, the model rows the numpy model characterised from block simulations of the same
corner and seed, and the logic and flow rows elk_demux itself.

{{results}}

{{open}}

## Curves

![Output spectrum at 850 MHz](spectrum_850.png)

{{spectrum_caption}}

![INL and DNL of each path](linearity.png)

{{linearity_caption}}

![In-channel SNDR and interleaving tones](channels.png)

{{channels_caption}}

## Layout

![elk_path](elk_path_layout.png)

One path is drawn with the kit's PCells and extracted by Magic, 112.5 um by 108.8 um. The 63
source units and a spare fill the middle 8 by 8 of a 10 by 10 array whose outer ring holds
dummies, each thermometer cell point-symmetric about the centre. Every pin leaves on the bottom
edge. `make layout` writes the GDS and this picture.
