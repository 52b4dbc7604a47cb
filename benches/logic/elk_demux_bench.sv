// elk_demux cosim wrapper

module elk_demux_bench (
  input  logic [9:0]  stimulus,
  output logic [39:0] code
);

  `include "elk_patterns.svh"

  // Unpack the input vector
  logic       rst_n;
  logic [1:0] nsel;
  logic       frame;
  logic [3:0] load;
  logic [1:0] pat;

  assign {rst_n, nsel, frame, load, pat} = stimulus;

  // Pattern length and path count
  int length;
  int paths;

  assign length = pattern_length(pat);
  assign paths  = nsel == 2'b00 ? 2 : nsel == 2'b01 ? 3 : 4;

  // Sample counter
  // The counter moves on the same frame edge that the rank samples, so the
  // first frame edge after reset writes table samples 0 to N-1, the next
  // N to 2N-1, and frame edge f writes N*f to N*f+N-1.
  int position;

  always_ff @(posedge frame or negedge rst_n)
    if (!rst_n)
      position <= 0;
    else
      position <= (position + paths) % length;

  // Look up the frame's samples
  logic [3:0][5:0] samples;

  always_comb
    for (int k = 0; k < 4; k++)
      samples[k] = pattern_sample(pat, (position + k) % length);

  elk_demux demux (
    .rst_n   (rst_n),
    .nsel    (nsel),
    .frame   (frame),
    .load    (load),
    .samples (samples),
    .code    (code)
  );

endmodule
