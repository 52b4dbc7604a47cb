# func pattern start for the switch latches

The latch ahead of each switch driver matters most when a thermometer bit falls, because a
falling bit that reached the xp pull-up inside the window would turn both switches of an
8-unit cell on. func therefore has to drop every thermometer bit on every path in every mode,
within the frames that its records play. The random func pattern did not. It keeps each sample
at least 8 codes from the sample N slots before it, but a path has only four changes of code in
the first five frames, and dropping all seven bits needs a fall from 56 or more to below 8, or
several partial falls that together cover every bit. A search over 200,000 seeds of the
generator found none whose first five frames did this for the nine paths of the three modes.

The first 20 samples of the pattern (five frames at N=4) are now written out in
`elk_loom/patterns.py` from codes that are multiples of 9, so that samples 2, 3 or 4 apart still
differ by 9 codes or more, and the rest of the pattern stays random as before. A test checks
that every path of every mode drops all seven bits in those five frames. func also reads the
falls from the slots that it judged and fails when a path never drops a bit, so a record cut
shorter than the pattern needs is seen as a failure rather than a weaker test.

On the circuit before the latches, the func run at typ (`signoff sim signoff/elk_loom.toml func
--corner typ`, schematic blocks with the extracted path) fails in func's post as it must,
because its records have no xp and xn columns. Read offline with the earlier lag of N + k + 0.5
slots, which is where the samples play on that circuit, every path was judged in 6 to 12 frames,
every path of every mode dropped all seven bits, and the largest fit error was 0.226 LSB (N=3).
