# Settling on the extracted path

The settle bench misses its 0.5 LSB limit on the drawn path as it did on the schematic. With elk_path extracted by Magic (capacitance only), the keep-alive sources in place and the other blocks from their schematics, `signoff run signoff/elk_path.toml` gave these errors at the slot end:

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| settle, extracted path (LSB) | 2.12 | 2.43 | 3.08 | 1.51 |

The same bench at typ on the schematic, with the keep-alive sources and without the estimated wire loads, gave 2.04 LSB. The extra error comes from the wiring capacitance that the drawing adds on np and nn (about 100 fF each, against the 20 fF estimate), most of it inside the finger devices, as `layout-drain-tracks.md` describes. The cause of the error itself is still the pumped common node of `settle-pumped-node.md`, so the fix belongs to the circuit, not to the drawing.

The extracted path holds 382 transistors, because Magic writes every finger as a device of its own, against 36 lines in the schematic. Of these, 70 are the shorted fingers of the dummy units. One settle run at typ took 15.3 minutes with the extracted path and 4.9 minutes with the schematic, both run at the same time on a loaded machine. Without the dummy fingers the extracted run took 14.1 minutes and gave the same error within 0.005 LSB.
