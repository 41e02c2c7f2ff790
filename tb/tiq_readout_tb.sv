// Self-checking testbench of the readout, driven the way the tester reads a code.
module tiq_readout_tb;

  parameter  int WIDTH     = 7;    // comparators, 7 or 15
  localparam int SEED      = 1729;
  localparam int READINGS  = 600;
  localparam int HALF      = 5;    // half clock period
  localparam int REPORTED  = 20;   // mismatches printed in full

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       strobe = 1'b0;
  logic [WIDTH-1:0] code = '0;
  wire        sdo, bubble;

  tiq_readout #(.WIDTH(WIDTH)) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .strobe (strobe),
    .code   (code),
    .sdo    (sdo),
    .bubble (bubble)
  );

  // REFERENCE MODEL
  logic [WIDTH-1:0] model_meta, model_sync, model_loaded;
  logic             model_bubble;
  int               model_shifts;          // edges since the load, WIDTH when no reading is open

  function automatic bit is_thermometer(input logic [WIDTH-1:0] value);
    bit seen_zero;
    seen_zero = 1'b0;
    for (int i = 0; i < WIDTH; i++) begin
      if (value[i] !== 1'b1)
        seen_zero = 1'b1;
      else if (seen_zero)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic void model_reset();
    model_meta   = '0;
    model_sync   = '0;
    model_loaded = '0;
    model_bubble = 1'b0;
    model_shifts = WIDTH;
  endfunction

  // Takes the inputs as they stood just before the rising edge. The load sees the second
  // flop's old value, so a code that changed one edge before the strobe is not loaded.
  function automatic void model_edge(input logic [WIDTH-1:0] value, input bit load);
    if (load) begin
      model_loaded = model_sync;
      model_shifts = 0;
      if (!is_thermometer(model_sync))
        model_bubble = 1'b1;
    end else if (model_shifts < WIDTH) begin
      model_shifts++;
    end
    model_sync = model_meta;
    model_meta = value;
  endfunction

  // CHECKS
  int failures = 0;
  int reading  = -1;
  int bit_checks = 0;

  function automatic void mismatch(input string what);
    failures++;
    if (failures <= REPORTED)
      $display("mismatch in reading %0d: %s", reading, what);
    else if (failures == REPORTED + 1)
      $display("further mismatches are counted but not printed");
  endfunction

  function automatic void check_outputs();
    logic expected;
    if (bubble !== model_bubble)
      mismatch($sformatf("bubble %b, expected %b", bubble, model_bubble));
    if (!rst_n) begin
      if (sdo !== 1'b0)
        mismatch($sformatf("sdo %b during reset", sdo));
    end else if (model_shifts < WIDTH) begin
      expected = model_loaded[WIDTH - 1 - model_shifts];
      bit_checks++;
      if (sdo !== expected)
        mismatch($sformatf("Q%0d read as %b, expected %b (loaded %b)",
                           WIDTH - model_shifts, sdo, expected, model_loaded));
    end
  endfunction

  // STIMULUS
  int seed = SEED;

  // Strobe changes while clk is low, half a period away from either edge.
  task automatic clock_edge(input bit load);
    strobe = load;
    #(HALF) clk = 1'b1;
    if (rst_n)
      model_edge(code, load);
    #1 check_outputs();
    #(HALF - 1) clk = 1'b0;
    strobe = 1'b0;
  endtask

  // Asserted while clk is low, with edges, a strobe and a bubble code held against it.
  task automatic reset_pulse();
    #2 rst_n = 1'b0;
    model_reset();
    #1 check_outputs();
    code = WIDTH'(16'h2aaa);    // alternating bits
    clock_edge(1'b0);
    clock_edge(1'b1);
    clock_edge(1'b0);
    #2 rst_n = 1'b1;
    #1 check_outputs();
  endtask

  function automatic logic [WIDTH-1:0] thermometer_code(input int level);
    return WIDTH'((1 << level) - 1);
  endfunction

  // One in four codes has a bubble, half of them a single flipped bit.
  function automatic logic [WIDTH-1:0] random_code();
    logic [WIDTH-1:0] value;
    int draw;
    draw = $dist_uniform(seed, 0, 7);
    if (draw == 0) begin
      do value = WIDTH'($dist_uniform(seed, 0, (1 << WIDTH) - 1)); while (is_thermometer(value));
    end else if (draw == 1) begin
      value = thermometer_code($dist_uniform(seed, 0, WIDTH));
      value[$dist_uniform(seed, 0, WIDTH - 1)] ^= 1'b1;
      if (is_thermometer(value))
        value = ~(WIDTH'(1) << (WIDTH - 2));
    end else begin
      value = thermometer_code($dist_uniform(seed, 0, WIDTH));
    end
    return value;
  endfunction

  // COVERAGE
  int bubble_loads, clean_loads, flagged_clean_loads, late_readings, stale_loads, mid_resets;

  // A tester reading, with an optional late code change and an optional reset during the shift.
  // late_edges is the number of edges between the late change and the load edge.
  task automatic read_code(input logic [WIDTH-1:0] value, input int settle_edges,
                           input bit late, input logic [WIDTH-1:0] late_value, input int late_edges,
                           input int reset_after);
    bit flagged;

    reading++;
    #10 code = value;
    #10;
    repeat (settle_edges)
      clock_edge(1'b0);
    if (late) begin
      code = late_value;
      late_readings++;
      repeat (late_edges)
        clock_edge(1'b0);
    end

    flagged = model_bubble;
    clock_edge(1'b1);
    if (model_loaded !== code)
      stale_loads++;
    if (!is_thermometer(model_loaded))
      bubble_loads++;
    else if (flagged)
      flagged_clean_loads++;
    else
      clean_loads++;

    for (int shift = 1; shift < WIDTH; shift++) begin
      if (reset_after == shift - 1) begin
        reset_pulse();
        mid_resets++;
        break;
      end
      clock_edge(1'b0);
    end
    #20;
  endtask

  initial begin
    int draw, count;
    logic [WIDTH-1:0] value, late_value;

    // MODEL SELF-TEST
    count = 0;
    for (int i = 0; i < 2 ** WIDTH; i++)
      count += is_thermometer(WIDTH'(i));
    if (count != WIDTH + 1)
      mismatch($sformatf("reference model finds %0d thermometer codes, not %0d", count, WIDTH + 1));

    model_reset();
    #20 rst_n = 1'b1;

    // EVERY CODE FROM RESET
    for (int i = 0; i < 2 ** WIDTH; i++) begin
      reset_pulse();
      read_code(WIDTH'(i), 2, 1'b0, '0, 0, -1);
      read_code(thermometer_code(i % (WIDTH + 1)), 2, 1'b0, '0, 0, -1);
    end

    // RANDOM READINGS
    for (int i = 0; i < READINGS; i++) begin
      value = random_code();
      draw = $dist_uniform(seed, 0, 99);
      if (draw < 20) begin
        do late_value = random_code(); while (late_value == value);
        read_code(value, $dist_uniform(seed, 2, 4), 1'b1, late_value,
                  $dist_uniform(seed, 0, 1), -1);
      end else if (draw < 24) begin
        read_code(value, $dist_uniform(seed, 2, 4), 1'b0, '0, 0, $dist_uniform(seed, 0, WIDTH - 2));
      end else begin
        read_code(value, $dist_uniform(seed, 2, 4), 1'b0, '0, 0, -1);
      end
    end

    // COVERAGE CHECK
    // Short coverage means the stimulus is broken, so the run stops without a figure.
    $display("readings %0d, bits checked %0d, bubble loads %0d, clean loads %0d, clean loads while flagged %0d",
             reading + 1, bit_checks, bubble_loads, clean_loads, flagged_clean_loads);
    $display("late changes %0d, loads of a stale code %0d, resets during a shift %0d",
             late_readings, stale_loads, mid_resets);
    if (bit_checks < WIDTH * 800 || bubble_loads < 100 || clean_loads < 60 || flagged_clean_loads < 100
        || late_readings < 60 || stale_loads < 60 || mid_resets < 10)
      $fatal(1, "coverage short of the bench's minimum");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
