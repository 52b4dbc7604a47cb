# Tone bench tolerance

The tone runs are the largest share of CI: nine runs (four corners and five mismatch samples) of
a 112 ns transient of the whole circuit, about 13 CPU-minutes each at `reltol=1e-4`. The deck now
sets `reltol=3e-4`, which was checked once against the tight setting on the first cut, at typ
with the nominal seed and mismatch samples 1 and 2 (both of which read near the -40 dBc limit):

| run | interleave_dbc at 1e-4 | at 3e-4 | harmonic_dbc at 1e-4 | at 3e-4 | CPU-minutes a run |
|---|---|---|---|---|---|
| nominal | -55.16 | -54.26 | -43.85 | -43.84 | 13.1 and 9.3 |
| sample 1 | -38.77 | -38.64 | -43.52 | -43.50 | |
| sample 2 | -38.48 | -38.65 | -44.03 | -44.01 | |

Near the limit the looser tolerance moves the largest interleaving tone by 0.2 dB or less, and the
harmonic figure by 0.02 dB. The nominal tone, 15 dB under the limit, moves by 0.9 dB, which is
the numerical floor that the tolerance sets. Each run takes 29 % less CPU time. The settle and
func decks keep `reltol=1e-4`.

## Nominal runs at 1e-3 on KLU

The nominal tone runs judge only the harmonic and supply rows, so they now run at `reltol=1e-3`
on KLU, and the mismatch samples stay at `3e-4`. Checked once at typ with the nominal seed, on the
circuit before the latches (`signoff sim signoff/elk_loom.toml tone --corner typ`, two copies of
the project run side by side on the same machine):

| setting | interleave_dbc | harmonic_dbc | idd_ma | transient (wall, one core) |
|---|---|---|---|---|
| 3e-4, Sparse 1.3 | -71.08 | -44.96 | 26.117 | 18 min 09 s |
| 1e-3, KLU | -70.75 | -45.08 | 26.145 | 11 min 42 s |
