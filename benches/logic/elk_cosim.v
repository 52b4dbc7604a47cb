// elk_demux cosim top

// vlnggen names its library after the first .v file, so this top is plain
// Verilog. The ngspice shim tests output bits with a 32-bit shift, so bit 32
// and above would echo bits 0 and up. The code therefore leaves in two 20-bit
// halves, which Verilator keeps in declaration order, and the d_cosim node
// list still runs from code[39] to code[0].
module elk_cosim (
  input  [9:0]  stimulus,
  output [19:0] code_high,
  output [19:0] code_low
);

  elk_demux_bench bench (
    .stimulus (stimulus),
    .code     ({code_high, code_low})
  );

endmodule
