// Serial trim register of the 4-bit quantizer, whose shadow drives each comparator's trim segments.
module tiq_trim #(
  parameter  int COMPARATORS = 15,
  parameter  int CODE_BITS   = 7,
  parameter  int UNARY_BITS  = 3,
  localparam int UNARY_LINES = 2 ** UNARY_BITS - 1,
  localparam int BINARY_BITS = CODE_BITS - UNARY_BITS,
  localparam int LINES       = UNARY_LINES + BINARY_BITS
) (
  input  logic                         clk,
  input  logic                         trim_rst_n,
  input  logic                         tdi,
  input  logic                         tload,
  output logic                         tdo,
  output logic                         trimmed,
  output logic [COMPARATORS*LINES-1:0] trim
);

  localparam int CHAIN_BITS = COMPARATORS * CODE_BITS;
  localparam logic [CODE_BITS-1:0] MIDDLE = (1 << (CODE_BITS - 1)) - 1;

  // DECODE
  // A high line lowers the threshold, so the steps count down from the top code. In modulo
  // arithmetic MIDDLE - code is {code[6], ~code[5:0]} at seven bits.
  function automatic logic [LINES-1:0] decode(input logic [CODE_BITS-1:0] code);
    logic [CODE_BITS-1:0]   steps;
    logic [UNARY_LINES-1:0] unary;
    steps = MIDDLE - code;
    for (int j = 0; j < UNARY_LINES; j++)
      unary[j] = steps[CODE_BITS-1 -: UNARY_BITS] > j;
    return {unary, steps[BINARY_BITS-1:0]};
  endfunction

  localparam logic [LINES-1:0] ZERO_LINES = decode('0);

  // SHIFT CHAIN
  logic [CHAIN_BITS-1:0] chain;

  always_ff @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n)
      chain <= '0;
    else if (!tload)
      chain <= {chain[CHAIN_BITS-2:0], tdi};
  end

  assign tdo = chain[CHAIN_BITS-1];

  // SHADOW REGISTER
  always_ff @(posedge clk or negedge trim_rst_n) begin
    if (!trim_rst_n) begin
      trim    <= {COMPARATORS{ZERO_LINES}};
      trimmed <= 1'b0;
    end else if (tload) begin
      for (int k = 0; k < COMPARATORS; k++)
        trim[k*LINES +: LINES] <= decode(chain[k*CODE_BITS +: CODE_BITS]);
      trimmed <= 1'b1;
    end
  end

endmodule
