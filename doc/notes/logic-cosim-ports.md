# Cosim output ports above 32 bits

The first cosim top gave the 40 code bits as one output port, `code[39:0]`. In the smoke deck the 4-unit bit of path 3 never rose, and bits 32 to 39 followed bits 0 to 7. The shim that vlnggen compiles into the library (`verilator_shim.cpp` of ngspice 45) tests each output bit with `1 << i` on a 32-bit `int`, so any bit above 31 of a 64-bit port reads a wrong bit.

The top now splits the code into `code_high[19:0]` and `code_low[19:0]`. Verilator orders the ports by width class and then by declaration, so the halves stay in that order, and `build_cosim.sh` reads the generated headers and fails on any other port list. The d_cosim node list of a deck is unchanged, 40 nodes from `code[39]` down to `code[0]`. Keep every cosim port at 31 bits or fewer.
