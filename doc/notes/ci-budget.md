# CI budget

Device evaluation takes about 90 % of every whole-circuit transient, so the cost of a bench
follows its devices, its simulated time and its Newton iterations. The cuts below keep every
sample and corner of every row.

## Solver

Every transient and DC deck runs on KLU (`.option klu`). The noise run of the characterisation
keeps Sparse 1.3, because KLU breaks `.noise`. Measured on the circuit before the latches, with
the same load on the machine for both runs of a pair (`signoff sim`, wall time of one core):

| run | Sparse 1.3 | KLU | figures |
|---|---|---|---|
| func at typ, three modes | 17 min 27 s | 16 min 09 s | identical (0.221 LSB, 4.0752 mA) |
| linearity at typ, two mismatch samples | 4 min 11 s | 3 min 26 s | identical (INL 0.1035 LSB, DNL 0.0897 LSB) |

## Tolerance

The tone deck runs at reltol 1e-3 on a nominal run, which judges only the harmonic and supply
rows, and at 3e-4 on a mismatch sample (doc/notes/tone-tolerance.md). func and settle run at
3e-4 against the configuration's 1e-4.

## DC sweeps

A DC sweep costs little for each step of one code. What costs is the operating point at its
start, which took 763 Newton iterations for path 0 of mismatch sample 1 at typ, against 2303
for the whole 64-code sweep. A sweep over 18 codes that jumped by up to eight codes took 3693
iterations, more than the full sweep, because each jump switches several cells at once. The
characterisation's sweep therefore steps through 15 codes that switch one cell at a time, up
through every cell and down through four (2012 iterations), which is all the cell fit needs.
Its cell fit still leaves 0.004 LSB at typ.

## Settle

settle takes each held path's static level at each code from an operating point in hold mode,
with every code line forced to its path's code through a conductance that is zero during the
transient. The eight operating points took 66 s at typ, against a 42 ns transient at a quarter
of the rate before.

## Clean-clone run with the latches

Single-thread run sums from the run folders' file times of the clean-clone `.ci/run` (empty
HOME, 8 cores), for the specification part of `signoff run signoff/elk_loom.toml`, which took
2889 s of wall time:

| bench | CPU-minutes | runs |
|---|---|---|
| tone | 187.2 | 9 |
| model | 75.9 | 10 |
| func | 44.9 | 4 |
| linearity | 38.3 | 20 |
| settle | 17.6 | 4 |
| headroom | 3.9 | 4 |
| flow | 2.5 | 1 |
| logic | 0.4 | 1 |
| all | 370.6 | |

The 80 latch gates and 24 latch-clock devices took the circuit from 816 to 924 MOSFETs, and each
mismatch tone run now takes about 20 minutes of one core under the full load of the run, so the
tone runs alone use most of the 240 CPU-minutes. Against the run before the latches (tone 144.8,
model 62.0, func 48.9, settle 29.7, linearity 28.4), settle fell by two fifths and func by a
tenth, and tone and model rose. The budget is not met (`ci_time` in signoff/pending).

The whole run took 5398 s of wall time and 447.2 CPU-minutes (.ci/run's own print). elk_loom's
four faults took 2140 s of wall time, most of it the ten model samples that path_enable_stage
reruns two at a time, and elk_path's configuration about 5 minutes.
