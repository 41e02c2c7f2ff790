// Reset test of the readout, which counts every unknown output once reset is asserted.
module tiq_readout_reset_tb;

  localparam int HALF = 5;    // half clock period

  // Inputs start unknown, with no initial values.
  logic       clk, rst_n, strobe;
  logic [6:0] code;
  wire        sdo, bubble;

  tiq_readout dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .strobe (strobe),
    .code   (code),
    .sdo    (sdo),
    .bubble (bubble)
  );

  // UNKNOWN OUTPUT COUNT
  bit checking = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  function automatic void sample();
    samples++;
    if ($isunknown(sdo))
      unknown_outputs++;
    if ($isunknown(bubble))
      unknown_outputs++;
  endfunction

  always @(sdo or bubble)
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

  // A reading as the tester makes it, with code and strobe unknown while the clock is stopped.
  task automatic read_code(input logic [6:0] value);
    #10 code = 'x;
    strobe = 'x;
    #10 code = value;
    strobe = 1'b0;
    #10 clock_edges(2);
    strobe = 1'b1;
    clock_edges(1);
    strobe = 1'b0;
    clock_edges(6);
  endtask

  initial begin
    #20 rst_n = 1'b0;
    #1 checking = 1'b1;
    sample();

    // Clock running into reset with code and strobe still unknown
    #10 clk = 1'b0;
    clock_edges(3);
    code = 7'b0000111;
    clock_edges(1);
    strobe = 1'b1;
    clock_edges(1);
    code = 'x;
    strobe = 'x;
    clock_edges(2);

    // Release with known inputs and the clock stopped
    code = 7'b0001111;
    strobe = 1'b0;
    #10 rst_n = 1'b1;
    #10 clock_edges(4);

    read_code(7'b0011111);
    read_code(7'b0101111);
    read_code(7'b0000001);

    // Reset in the middle of a shift, then readings from the cleared state
    #10 code = 7'b0000011;
    clock_edges(2);
    strobe = 1'b1;
    clock_edges(1);
    strobe = 1'b0;
    clock_edges(3);
    rst_n = 1'b0;
    code = 'x;
    strobe = 'x;
    clock_edges(2);
    code = 7'b1111111;
    strobe = 1'b0;
    #10 rst_n = 1'b1;
    read_code(7'b1111111);
    read_code(7'b0000000);
    clock_edges(4);

    sample();
    if (samples < 100)
      $fatal(1, "only %0d samples of the outputs were taken", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
