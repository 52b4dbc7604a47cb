// elk_demux replay testbench

module elk_demux_replay;

  // One step of the stimulus is a quarter slot.
  localparam int QUARTER = 100;

  logic            rst_n;
  logic [1:0]      nsel;
  logic            frame;
  logic [3:0]      load;
  logic [3:0][5:0] samples;
  logic [39:0]     code;

  elk_demux demux (
    .rst_n   (rst_n),
    .nsel    (nsel),
    .frame   (frame),
    .load    (load),
    .samples (samples),
    .code    (code)
  );

  integer trace;
  integer step;

  // Record the code after each edge
  // Inputs move at the step, clocks one unit later and records two units
  // later, so every record sees the whole step.
  always @(negedge rst_n) begin
    #2 $fdisplay(trace, "reset %0d %b", step, code);
  end

  always @(posedge frame) begin
    #1 $fdisplay(trace, "frame %0d %b", step, code);
  end

  for (genvar k = 0; k < 4; k++) begin : monitor
    always @(posedge load[k]) begin
      #1 $fdisplay(trace, "load%0d %0d %b", k, step, code);
    end
  end

  // Replay the stimulus
  initial begin
    string           stimulus_name;
    string           trace_name;
    integer          stimulus;
    integer          fields;
    integer          at;
    logic            next_rst_n;
    logic [1:0]      next_nsel;
    logic            next_frame;
    logic [3:0]      next_load;
    logic [23:0]     next_samples;

    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name))
      $fatal(1, "replay: +stimulus=FILE and +trace=FILE are required");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0)
      $fatal(1, "replay: cannot read %s", stimulus_name);
    trace = $fopen(trace_name, "w");
    if (trace == 0)
      $fatal(1, "replay: cannot write %s", trace_name);

    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %b %b %b %b %h\n", at, next_rst_n, next_nsel, next_frame,
                       next_load, next_samples);
      if (fields != 6)
        $fatal(1, "replay: unreadable stimulus line after step %0d", step);
      if (at * QUARTER < $time)
        $fatal(1, "replay: step %0d out of order", at);
      if (at * QUARTER > $time)
        #(at * QUARTER - $time);
      step = at;

      // Apply the inputs, then the clocks
      rst_n   = next_rst_n;
      nsel    = next_nsel;
      samples = next_samples;
      #1;
      frame = next_frame;
      load  = next_load;
      #2;
      $fdisplay(trace, "step %0d %b", step, code);
    end

    $fdisplay(trace, "end");
    $fclose(trace);
    $fclose(stimulus);
    $finish;
  end

endmodule
