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
