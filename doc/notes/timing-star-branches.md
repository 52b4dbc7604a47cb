# Star branches of the top level

The slices no longer meet at ideal nodes. `elk_dac` carries the stars that the floorplan lays
out (see "Floorplan of elk_dac"): ckp and ckn reach each `elk_muxdrv` through a Metal3 branch of
7.92 ohm and 18 fF, each slice's outp and outn reach the centre through a TopMetal1 branch of
0.46 ohm and 36 fF, one pair of 0.48 ohm and 37 fF runs on to the pads, and vbn reaches each
slice through a Metal4 branch of 8.36 ohm and 19 fF. The ring's lumped 20 fF on ckp and ckn is
gone, because the clock branches carry it. The branches are defined once, in
`circuits/elk_wires.spice`, and the ring block decks (`ring` and `ring_mismatch`) instantiate the
same clock and output stars. Every figure below is from the schematic, with the drawn path
extracted in the tone runs.

## Systematic skew

The ring deck runs at each corner with `benches/blocks/timing/run.sh benches/blocks/timing/ring.sp
CORNER` into `build/blocks/timing/ring.CORNER`. A third argument of 1.2 makes the clock branch of
path 0 (ckp and ckn alike) 20 % longer than the others, with its R and C scaled, and the run goes
to `build/blocks/timing/ring.typ.stretch1.2`. The deck prints every line edge of each path
against the mean of the active paths. At N=4 (ps):

| case | path | gp rise | gd fall | gd rise | gp fall |
|---|---|---|---|---|---|
| typ | 0 | -0.018 | -0.033 | +0.042 | -0.023 |
| typ | 1 | +0.047 | -0.028 | -0.014 | +0.032 |
| typ | 2 | -0.013 | +0.032 | -0.017 | +0.028 |
| typ | 3 | -0.017 | +0.030 | -0.012 | -0.037 |
| slow_hot | 0 | +0.006 | -0.019 | +0.071 | -0.057 |
| slow_hot | 1 | +0.056 | -0.056 | -0.008 | +0.042 |
| slow_hot | 2 | -0.030 | +0.044 | -0.049 | +0.029 |
| slow_hot | 3 | -0.032 | +0.030 | -0.014 | -0.013 |
| slow_cold | 0 | +0.003 | -0.025 | +0.074 | -0.019 |
| slow_cold | 1 | +0.064 | -0.018 | -0.005 | +0.038 |
| slow_cold | 2 | -0.030 | +0.042 | -0.046 | -0.001 |
| slow_cold | 3 | -0.035 | +0.002 | -0.023 | -0.019 |
| fast_cold | 0 | -0.012 | -0.025 | +0.025 | -0.026 |
| fast_cold | 1 | +0.031 | -0.029 | -0.007 | +0.021 |
| fast_cold | 2 | -0.009 | +0.025 | -0.012 | +0.030 |
| fast_cold | 3 | -0.011 | +0.029 | -0.007 | -0.025 |
| typ, path 0 branch 20 % longer | 0 | +0.075 | +0.065 | +0.139 | +0.069 |
| typ, path 0 branch 20 % longer | 1 | +0.013 | -0.070 | -0.043 | +0.003 |
| typ, path 0 branch 20 % longer | 2 | -0.044 | +0.001 | -0.045 | +0.001 |
| typ, path 0 branch 20 % longer | 3 | -0.045 | +0.004 | -0.051 | -0.074 |

Over all three modes, against the budget of 1 ps:

| case | worst edge against the mean (ps) | worst spread over the paths (ps) | spread with the lumped capacitors, from "Retimed mux gate lines" (ps) |
|---|---|---|---|
| typ | 0.047 | 0.069 | 0.06 |
| slow_hot | 0.083 (gd rise, N=3) | 0.130 | 0.14 |
| slow_cold | 0.084 (gd rise, N=3) | 0.131 | 0.13 |
| fast_cold | 0.034 | 0.057 | 0.03 |
| typ, path 0 branch 20 % longer | 0.139 (gd rise of path 0) | 0.189 | |

With equal branches the skew stays where it was, because the branches are equal by
construction. The longer branch moves every edge of path 0 by 0.09 to 0.10 ps against its place
with equal branches, about 5 fs for each um of extra branch, so the drawing must match the
branches to within a few um but has room to spare.

## Edge spread over seeds

`benches/blocks/timing/run.sh benches/blocks/timing/ring_mismatch.sp typ_mismatch` (ten seeds,
N=4, equal branches, `build/blocks/timing/ring_mismatch.typ_mismatch`) gives a 1-sigma spread of
each line edge over the four paths as follows. The branches leave it where it was, so the
0.8 ps budget for each edge is still missed, as before.

| edge | against the clock (ps) | against the path mean (ps) | against the path mean with the lumped capacitors, from "Retimed mux gate lines" (ps) |
|---|---|---|---|
| gp rise | 0.92 to 2.03 | 0.82 to 1.17 | 0.82 to 1.17 |
| gd fall | 1.62 to 2.81 | 1.03 to 1.58 | 1.05 to 1.59 |
| gd rise | 1.69 to 1.98 | 0.85 to 1.00 | 0.86 to 0.98 |
| gp fall | 1.47 to 2.48 | 1.04 to 1.68 | 1.04 to 1.68 |
| path current on | 1.06 to 2.19 | 0.88 to 1.34 | 0.93 to 1.34 |
| path current off | 1.26 to 2.14 | 0.87 to 1.25 | 0.86 to 1.25 |

## Delay and enable margin

The branches add delay to every path alike. The ckn driver carries most of the new load, so the
edges fired by the ckn fall (gd fall and gp fall) move about twice as far as those fired by the
ckp rise, and the make-before-break overlap grows. Against the same deck and circuits as they
stood before the branches (copied under `build/baseline` and run there at slow_hot), and against
the characterisation of the tone run before the branches at typ:

| edge, N=4 (ps after the clock edge) | typ before | typ with branches | slow_hot before | slow_hot with branches |
|---|---|---|---|---|
| gp rise, path 0 | 212.65 | 220.18 | 324.57 | 336.56 |
| gd fall, path 0 | 270.30 | 285.29 | 412.94 | 436.81 |
| overlap of pass and dump | 57.7 | 65.1 | 88.4 | 100.3 |

At slow_hot and N=4 the enables already settled at the firing edge before the branches (see
"Retimed mux gate lines", section Open). The deck counts the enable's settling from the clock edge, and
there it lost about 0.045 slot (en 0.065 to 0.087 slot before, 0.024 to 0.038 with the branches,
enb -0.035 to -0.012 before, -0.075 to -0.061 with them). Part of that is the later firing edge
itself. The deck's failure count at slow_hot is 22 before and after, the late enables and the
one-hot errors of N=4. slow_cold gives 22 with the branches and was not run before them. typ and
fast_cold have none.

The supply current at typ rises from 25.742 to 25.944 mA, which is ckp and ckn charging 52 fF
more each at every clock.

## Tone at typ

The tone bench ran with `signoff sim signoff/elk_loom.toml tone --corner typ --samples 0 -j 1
--out build/signoff/tone_typ`. The same command ran on a clean copy of the commit before the
branches (`build/base_tone`), and on a copy with the output and vbn stars but the clock branches
shrunk to 1 nm and the ring's lumped 20 fF restored (`build/variant_tone`), to separate the two.
That copy's model characterisation then stopped in its DC sweep on the near-zero resistors, after
the transistor figures below were printed.

| figure | before the branches | output and vbn stars only | every branch |
|---|---|---|---|
| interleave_dbc | -56.59 | -55.98 | -56.63 |
| harmonic_dbc | -44.21 | -44.05 | -42.70 |
| idd_ma | 25.742 | 25.743 | 25.944 |
| gain_mv_per_code | 3.1791 | 3.1647 | 3.1581 |

The nominal interleaving tone sits at the numerical floor that the tolerance sets near -55 dBc
(see "Tone bench tolerance"), so its moves are not the circuit's. The harmonic spur rose by
1.5 dB, still 4.7 dB inside the -38 dBc limit. The output star moves it by 0.16 dB only, so the
clock branches cause it. They make the ckn fall later and slower and lengthen the
make-before-break overlap by 7.4 ps at typ, which is the likely mechanism but was not separated
further. Sizing the ckp and ckn drivers in `elk_ring` for the new load (about 52 fF more on each
line) should bring the overlap and the spur back, and was not tried.

## Other benches

The headroom bench now reads the mux margin at each slice's own output node, ahead of the star's
drop. At typ (`signoff sim`, `build/signoff/headroom_typ`) it gives 341.91, 128.96 and 230.00 mV
for the mux, switch and source margins. linearity at typ (`build/signoff/linearity_typ`) gives an
INL of 0.0095 LSB and a DNL of 0.0025 LSB on every path. The ring deck also runs under signoff through the crossings
configuration, where no stretch is set: at typ (`build/signoff/ring_signoff_typ`) it gives
ring_failures 0 and the same edges as `run.sh`. func, settle and the other corners were not run
with the branches.

## Branch lengths of the redrawn path

The figures above were run with the branches of the first drawing's floorplan (clock 90 um,
output 129 um, pad run 132 um, vbn 95 um). The redrawn path is 25.7 um taller, and the floorplan
with it gives 114, 165, 158 and 141 um, which `circuits/elk_wires.spice` now carries. The sign-off
runs use these longer branches.

The ring deck at typ with the longer branches (`benches/blocks/timing/run.sh
benches/blocks/timing/ring.sp typ`, 16 CPU-minutes) gives a worst line edge of 0.066 ps against
the mean of the active paths (gp fall, N=3) and a worst spread over the paths of 0.12 ps (gd fall,
N=4), within the 1 ps budget. At N=4 path 0's gp rise moves from 220.18 to 221.20 ps after the
clock edge and its gd fall from 285.29 to 290.18 ps, and the deck counts no failure. The other
corners and the longer clock branch were not rerun with these lengths.
