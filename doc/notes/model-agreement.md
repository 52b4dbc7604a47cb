# Model agreement on the fourth mismatch sample

In the clean-clone CI run the model's largest interleaving tone at 850 MHz agreed with the transistors' within the row's 3 dB on four of the five samples (-1.31, -1.65, +0.24 and +1.02 dB) and read 7.10 dB low on sample 4: the transistors gave -50.45 dBc at 560 MHz and -53.62 dBc at 90 MHz, the model -59.00 and -59.90 dBc. The row model_agreement therefore stays in signoff/pending.

## Cause

The static parts agree. A fit of each path's late-slot output against its codes in the transistor record of sample 4 gives gains within 0.35 % of each other and offsets within 0.45 mV, and the model's DC levels give the same spread (0.36 % and 0.44 mV). The difference is in the timing. Sample 4's path 0 drops its dump line about 6 ps before the other paths, and the effective edge of that path depends on how the current divides between pass and dump during the overlap, which the model took as an even split. Re-running the characterisation's edge transient at seed 4 with the pass devices' drain currents saved showed that the effective edges also move with the code, by up to 4 ps between code 42 and code 63, because each output side switches its own share of the current through its own source node. The model's edges are taken at one static code, so a code-dependent edge, which is what the tone record sees, is missing.

## Attempts

| attempt | edges of the model | agreement on sample 4 (dB) |
|---|---|---|
| 1 | both lines' crossings at half supply, even split in the overlap (as built, CI run) | -7.10 |
| 2 | 50 % crossings of each path's total pass current, static code 42 (edge run at seed 4, offline) | -6.19 |
| 3 | the same at static code 63 | -3.97 |

Attempts 2 and 3 were run on the characterisation folder of sample 4 from the CI run and are not in the committed model. The next step is an edge for each output side as a function of the current that the side carries, taken from two or three static codes, and the model's record built side by side. It is not built.
