// Reset test of the trim register, which counts every unknown output bit once reset is asserted.
module tiq_trim_reset_tb;

  localparam int HALF       = 5;    // half clock period
  localparam int LINES      = 15 * 11;
  localparam int CHAIN_BITS = 15 * 7;

  // Inputs start unknown, with no initial values.
  logic clk, trim_rst_n, tdi, tload;
  wire  tdo, trimmed;
  wire  [LINES-1:0] trim;

  tiq_trim dut (
    .clk        (clk),
    .trim_rst_n (trim_rst_n),
    .tdi        (tdi),
    .tload      (tload),
    .tdo        (tdo),
    .trimmed    (trimmed),
    .trim       (trim)
  );

  // UNKNOWN OUTPUT COUNT
  bit checking = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  function automatic void sample();
    samples++;
    if ($isunknown(tdo))
      unknown_outputs++;
    if ($isunknown(trimmed))
      unknown_outputs++;
    for (int i = 0; i < LINES; i++)
      if ($isunknown(trim[i]))
        unknown_outputs++;
  endfunction

  always @(tdo or trimmed or trim)
    if (checking)
      sample();

  // On each clk edge both before and after the registers update
  always @(clk)
    if (checking) begin
      sample();
      #1 sample();
    end

  // STIMULUS
  task automatic clock_edges(input int count);
    repeat (count) begin
      #(HALF) clk = 1'b1;
      #(HALF) clk = 1'b0;
    end
  endtask

  // A host load of a random word, with tdi and tload unknown while the clock is stopped.
  task automatic load_word(input int seed);
    #10 tdi = 'x;
    tload = 'x;
    #10 tload = 1'b0;
    repeat (CHAIN_BITS) begin
      tdi = 1'($dist_uniform(seed, 0, 1));
      clock_edges(1);
    end
    tload = 1'b1;
    clock_edges(1);
    tload = 1'b0;
    tdi = 1'b0;
    clock_edges(2);
  endtask

  initial begin
    #20 trim_rst_n = 1'b0;
    #1 checking = 1'b1;
    sample();

    // Clock running into reset with tdi and tload still unknown
    #10 clk = 1'b0;
    clock_edges(3);
    tdi = 1'b1;
    clock_edges(1);
    tload = 1'b1;
    clock_edges(1);
    tdi = 'x;
    tload = 'x;
    clock_edges(2);

    // Release with known inputs and the clock stopped
    tdi = 1'b0;
    tload = 1'b0;
    #10 trim_rst_n = 1'b1;
    #10 clock_edges(4);

    load_word(11);
    load_word(12);

    // Reset in the middle of a shift, then a load from the cleared state
    tdi = 1'b1;
    clock_edges(40);
    trim_rst_n = 1'b0;
    tdi = 'x;
    tload = 'x;
    clock_edges(2);
    tdi = 1'b0;
    tload = 1'b0;
    #10 trim_rst_n = 1'b1;
    clock_edges(CHAIN_BITS);
    load_word(13);
    clock_edges(4);

    sample();
    if (samples < 1000)
      $fatal(1, "only %0d samples of the outputs were taken", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
