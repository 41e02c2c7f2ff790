// Test-mode readout of the quantizer code; the tester gives at least two clk edges after the pad and Q settle before the strobe's load edge.
module tiq_readout #(
  parameter int WIDTH = 7             // comparators, 7 or 15
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             strobe,  // synchronous to clk
  input  logic [WIDTH-1:0] code,    // Q7..Q1 or Q15..Q1, asynchronous
  output logic             sdo,
  output logic             bubble
);

  if (WIDTH != 7 && WIDTH != 15) begin : width_check
    $error("tiq_readout: WIDTH must be 7 or 15");
  end

  logic [WIDTH-1:0] code_meta, code_sync;
  logic [WIDTH-1:0] shift;
  logic             thermometer;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_meta <= '0;
      code_sync <= '0;
    end else begin
      code_meta <= code;
      code_sync <= code_meta;
    end
  end

  // SHIFT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      shift <= '0;
    else if (strobe)
      shift <= code_sync;
    else
      shift <= {shift[WIDTH-2:0], 1'b0};
  end

  assign sdo = shift[WIDTH-1];

  // BUBBLE FLAG
  // A thermometer code plus one is a power of two.
  assign thermometer = ((code_sync & (code_sync + 1'b1)) == '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bubble <= 1'b0;
    else if (strobe && !thermometer)
      bubble <= 1'b1;
  end

endmodule
