# Tone runs past the time-out

A second clean-clone run of `.ci/run` (commit d9857d6) stopped four of the five tone samples at typ after signoff's 30 minutes, so interleave_850, interleave_850_outside and model_agreement had one value each and signoff reported an error. Every other row of that run matched the first clean-clone run. An earlier CI run, which had been meant to stop, was still simulating beside it for its first 47 minutes, so 16 runs shared the 8 cores.

At typ each tone run now also characterises the model (about 3.5 CPU-minutes) after its transient. In the first clean-clone run the tone runs took 12.5 to 21.4 minutes of wall time on a fully loaded machine, which leaves little room under 30 minutes.

The tone bench now sets `minutes = 45`. No limit and no record length changed. The change was made after both runs, and no whole CI has run with it.
