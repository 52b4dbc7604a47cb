# Pattern tables in Icarus

The pattern include first held each table as an unpacked array parameter, and then as a packed array parameter. Verilator took both, but Icarus 13 stops on either with "sorry: ... array parameters are not supported yet", which would keep the wrapper out of an Icarus run.

Each table is now one flat vector with its first sample in the top bits, read through the functions `pattern_length` and `pattern_sample` that the include also defines. Verilator and Icarus both accept this form. Regenerate the include with `python3 -m elk_loom.patterns` after any change to the generator.
