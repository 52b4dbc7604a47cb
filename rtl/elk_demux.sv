// elk_demux

module elk_demux (
  input  logic            rst_n,
  input  logic [1:0]      nsel,
  input  logic            frame,
  input  logic [3:0]      load,
  input  logic [3:0][5:0] samples,
  output logic [39:0]     code
);

  // Thermometer and binary cells of one path
  function automatic logic [9:0] decode(input logic [5:0] sample);
    logic [9:0] cells;
    cells[2:0] = sample[2:0];
    for (int j = 0; j < 7; j++)
      cells[3 + j] = sample[5:3] > 3'(j);
    return cells;
  endfunction

  // Paths in use, and the last of them below path 3
  logic [3:0] active;
  logic [2:1] last;

  always_comb
    case (nsel)
      2'b00:   begin active = 4'b0011; last = 2'b01; end
      2'b01:   begin active = 4'b0111; last = 2'b10; end
      default: begin active = 4'b1111; last = 2'b00; end
    endcase

  // Rank of paths 0 to 2, written on frame
  // Path 3 is in use only at N=4, where it is the last path and takes the shadow.
  logic [2:0][9:0] rank;

  always_ff @(posedge frame or negedge rst_n)
    if (!rst_n)
      rank <= '0;
    else
      for (int k = 0; k < 3; k++)
        rank[k] <= active[k] ? decode(samples[k]) : 10'd0;

  // Entry of the last path, also written on frame
  // The path is selected ahead of this register, so the transfer from frame to
  // the shadow on load[0], 1.5 slots, holds no multiplexer.
  logic [5:0] last_sample;
  logic [9:0] last_entry;

  always_comb
    last_sample = last[1] ? samples[1] : last[2] ? samples[2] : samples[3];

  always_ff @(posedge frame or negedge rst_n)
    if (!rst_n)
      last_entry <= '0;
    else
      last_entry <= decode(last_sample);

  // Path 0 and the shadow of path N-1
  // frame rewrites the rank half a slot before load[N-1], so the last path
  // takes its entry from a copy made on load[0].
  logic [9:0] path0_code;
  logic [9:0] shadow;

  always_ff @(posedge load[0] or negedge rst_n)
    if (!rst_n) begin
      path0_code <= '0;
      shadow     <= '0;
    end else begin
      path0_code <= rank[0];
      shadow     <= last_entry;
    end

  assign code[9:0] = path0_code;

  // Paths 1 to 3
  // A path dropped by a change of nsel gets no more load edges, so the mode
  // clears its register through the reset pin, off the load-to-code path.
  logic [3:1] clear_n;

  assign clear_n = {3{rst_n}} & active[3:1];

  for (genvar k = 1; k < 4; k++) begin : path
    logic [9:0] next;
    logic [9:0] held;

    if (k == 3) begin : shadow_only
      assign next = shadow;
    end else begin : rank_or_shadow
      assign next = last[k] ? shadow : rank[k];
    end

    always_ff @(posedge load[k] or negedge clear_n[k])
      if (!clear_n[k])
        held <= '0;
      else
        held <= next;

    assign code[10*k +: 10] = held;
  end

endmodule
