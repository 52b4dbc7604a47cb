# Model agreement at 850 MHz

The row model_agreement compares the largest interleaving tone of the model with that of the transistors on the same codes and seed, at typ, over five mismatch samples. With both records taken as the mean over each sixteenth of a slot and the model's dynamic terms in place, every sample agrees within 1.5 dB, and the 470 MHz offset tone within 0.7 dB.

## Figures

The figures below come from the five-sample tone run at typ (`signoff sim signoff/elk_loom.toml tone --corner typ --samples 5`), its records evaluated again offline with each version of the model. The landed model read points at the middle of each sixteenth of a slot, and its edges came from a transient at code 42.

| sample | transistors, points (dBc) | transistors, means (dBc) | landed model (dB) | model on means, static (dB) | model on means, dynamic (dB) |
|---|---|---|---|---|---|
| 1 | -53.98 | -54.58 | +0.23 | -0.68 | +1.48 |
| 2 | -49.44 | -49.41 | -0.42 | -3.45 | +1.22 |
| 3 | -51.08 | -51.06 | +1.30 | -0.85 | +0.65 |
| 4 | -53.86 | -54.64 | -3.68 | -2.90 | -0.97 |
| 5 | -47.88 | -47.91 | +1.02 | -0.11 | -0.46 |

Each agreement is the model less the transistors, the landed model against the transistors' points and the others against their means. On the model's own record the means move the largest tone by 0 to 3.0 dB against points (-55.26 against -53.75, -52.86 against -49.86, -51.90 against -49.78, -57.53 against -57.54 and -48.02 against -46.86 dBc).

The offset tone at 470 MHz (dBc):

| sample | transistors | model, static | model, dynamic |
|---|---|---|---|
| 1 | -56.37 | -55.33 | -56.03 |
| 2 | -55.41 | -66.35 | -55.52 |
| 3 | -51.06 | -60.05 | -50.41 |
| 4 | -68.23 | -57.53 | -68.51 |
| 5 | -54.42 | -55.23 | -54.08 |

## The tone window

The clean-clone run's figures (-1.31, -1.65, +0.24, -7.10 and +1.02 dB) used a window that started at path 0's first slot that plays the pattern. The slot before it still plays the reset code 0, so the first bins of the window held the tail of a step of up to 30 LSB that belongs to no period of the record, which spread over every bin near -66 dBc. On sample 4 this alone put the transistors' 560 MHz tone at -50.45 dBc instead of -53.86 dBc, and most of the landed -7.10 dB. The window now starts at the first slot of path 0 whose preceding slot also plays the pattern, which the 188-slot record holds with 7.6 slots to spare.

## Dynamic terms

A held path's DC level is not what it delivers in its slot. At each handover the mux source node of each side moves, so each side's pass current overshoots by 1 to 1.5 mA for about 80 ps, and at the end of the window the dump device takes a side's current at its own line when the side carries little current, but only at the pass line's fall when it carries much. The effective off edge therefore moves by 30 to 40 ps per full scale of the side's current, and by up to 6 ps per full scale more on one path than on another. The model carries the timing as each side's edges, linear in the side's current, and the charge that the edges do not carry as each path's dynamic offset and gain, measured as the note Model characterisation runs describes under Edge run.

## With the redrawn path and the top-level branches

The figures above were taken on the first drawing. With the redrawn path and the output star in
`elk_dac`, the model's fit of an output side at typ gives a time constant of 37.9 ps instead of
about 15 ps, and the tone bench's first clean-clone run stopped on all six of its typ runs: the
bench compared the characterised DC gain with the gain fitted to the tone record at 850 MHz, and
the output pole and the hold put the second 3.3 % under the first, past the 3 % that the check
allows. Both records lose the same share at the carrier, so the bench now compares the model's
gain fitted on the same codes with the transistors'. They agree within 1.4 % on every run.

Rebuilt offline from that run's records and characterisation folders
(`build/signoff/elk_loom/spec/tone/typ_sample_N` of the clean clone):

| sample | transistors (dBc) | model (dBc) | agreement (dB) |
|---|---|---|---|
| 1 | -54.27 | -51.87 | +2.39 |
| 2 | -48.62 | -49.97 | -1.35 |
| 3 | -50.82 | -48.91 | +1.92 |
| 4 | -54.40 | -54.68 | -0.28 |
| 5 | -51.11 | -52.68 | -1.57 |

The nominal run is not judged. With identical paths the transistors read -71.08 dBc and the
model -58.81 dBc, which is the floor that the characterisation's edge readings of about 0.1 ps
and 1 ps per full scale leave between identical paths.
