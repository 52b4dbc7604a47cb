# Unit suffix after a brace expression

While sizing, device widths were written as `w={wsw}u`. ngspice evaluates the brace and drops the suffix, so the width was taken in metres. The first operating point showed a mux carrying 6 mA at a VGS of 0.16 V and gate leakage loading the 1 kohm code source.

Write a parameterised size as `w={wsw*1e-6}`, or use a literal value. The committed circuits use literal sizes only.
