# Comparisons in the smoke deck's control block

The first smoke deck compared levels with `>` and `<` inside `let`. In an ngspice control block these characters redirect output, so the deck wrote files named after the operands and read voltages where it expected 0 or 1, and most bit checks failed. Use the operators `gt`, `lt`, `le`, `ge`, `eq` and `ne` in control blocks.
