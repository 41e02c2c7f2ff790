// Self-checking testbench of the trim register, loaded and read back the way the host does it.
module tiq_trim_tb;

  localparam int SEED        = 2718;
  localparam int COMPARATORS = 15;
  localparam int CODE_BITS   = 7;
  localparam int LINES       = 11;
  localparam int CHAIN_BITS  = COMPARATORS * CODE_BITS;
  localparam int RANDOM_LOADS = 300;
  localparam int HALF        = 5;    // half clock period
  localparam int REPORTED    = 20;   // mismatches printed in full

  logic clk        = 1'b0;
  logic trim_rst_n = 1'b1;    // asserted at 2, an edge that the register sees
  logic tdi        = 1'b0;
  logic tload      = 1'b0;
  wire  tdo, trimmed;
  wire  [COMPARATORS*LINES-1:0] trim;

  tiq_trim dut (
    .clk        (clk),
    .trim_rst_n (trim_rst_n),
    .tdi        (tdi),
    .tload      (tload),
    .tdo        (tdo),
    .trimmed    (trimmed),
    .trim       (trim)
  );

  // REFERENCE MODEL
  // Written from the rule in whole numbers: s = 63 - c, four binary lines from s mod 16, and
  // unary line j high while s / 16 exceeds j.
  typedef logic [CHAIN_BITS-1:0] word_t;    // code of comparator k + 1 at bits k*7 +: 7

  logic [CHAIN_BITS-1:0]        model_chain;
  logic [COMPARATORS*LINES-1:0] model_trim;
  logic                         model_trimmed;

  function automatic logic [LINES-1:0] expected_lines(input int code);
    int steps;
    logic [LINES-1:0] lines;
    steps = 63 - code;
    lines[3:0] = 4'(steps % 16);
    for (int j = 0; j < 7; j++)
      lines[4 + j] = (steps / 16 > j);
    return lines;
  endfunction

  function automatic int chain_code(input logic [CHAIN_BITS-1:0] chain, input int k);
    return int'($signed(chain[k*CODE_BITS +: CODE_BITS]));
  endfunction

  function automatic void model_reset();
    model_chain   = '0;
    model_trimmed = 1'b0;
    for (int k = 0; k < COMPARATORS; k++)
      model_trim[k*LINES +: LINES] = expected_lines(0);
  endfunction

  function automatic void model_edge(input logic data, input logic load);
    if (load) begin
      for (int k = 0; k < COMPARATORS; k++)
        model_trim[k*LINES +: LINES] = expected_lines(chain_code(model_chain, k));
      model_trimmed = 1'b1;
    end else begin
      model_chain = {model_chain[CHAIN_BITS-2:0], data};
    end
  endfunction

  // CHECKS
  int failures = 0;
  int load_number = 0;

  function automatic void mismatch(input string what);
    failures++;
    if (failures <= REPORTED)
      $display("mismatch after load %0d: %s", load_number, what);
    else if (failures == REPORTED + 1)
      $display("further mismatches are counted but not printed");
  endfunction

  function automatic void check_outputs();
    if (tdo !== model_chain[CHAIN_BITS-1])
      mismatch($sformatf("tdo %b, expected %b", tdo, model_chain[CHAIN_BITS-1]));
    if (trimmed !== model_trimmed)
      mismatch($sformatf("trimmed %b, expected %b", trimmed, model_trimmed));
    for (int k = 0; k < COMPARATORS; k++)
      if (trim[k*LINES +: LINES] !== model_trim[k*LINES +: LINES])
        mismatch($sformatf("comparator %0d lines %b, expected %b", k + 1,
                           trim[k*LINES +: LINES], model_trim[k*LINES +: LINES]));
  endfunction

  // COVERAGE
  bit decoded[COMPARATORS][128];   // code + 64 checked on comparator k after a load
  int shift_edges, moved_in_shift, readback_bits, readback_errors, mid_resets, held_loads;

  // STIMULUS
  int seed = SEED;

  // Inputs change while clk is low, half a period away from either edge.
  task automatic clock_edge(input logic data, input logic load);
    logic [COMPARATORS*LINES-1:0] lines_before;
    tdi   = data;
    tload = load;
    lines_before = trim;
    #(HALF) clk = 1'b1;
    if (trim_rst_n)
      model_edge(data, load);
    #1 check_outputs();
    if (!load && trim_rst_n) begin
      shift_edges++;
      if (trim !== lines_before) begin
        moved_in_shift++;
        mismatch("trim moved on a shift edge");
      end
    end
    #(HALF - 1) clk = 1'b0;
  endtask

  // Asserted while clk is low, with edges and a load held against it.
  task automatic reset_pulse();
    #2 trim_rst_n = 1'b0;
    model_reset();
    #1 check_outputs();
    clock_edge(1'b1, 1'b0);
    clock_edge(1'b1, 1'b1);
    clock_edge(1'b0, 1'b0);
    #2 trim_rst_n = 1'b1;
    #1 check_outputs();
  endtask

  // Codes go in as {code15, ..., code1}, most significant bit first. The bits that tdo gives
  // before each edge are the word loaded last.
  task automatic shift_word(input word_t word, input int reset_after, output word_t read_back);
    for (int i = CHAIN_BITS - 1; i >= 0; i--) begin
      if (reset_after == CHAIN_BITS - 1 - i) begin
        reset_pulse();
        mid_resets++;
      end
      read_back[i] = tdo;
      clock_edge(word[i], 1'b0);
    end
  endtask

  task automatic load_shadow(input int hold_edges);
    load_number++;
    repeat (hold_edges) begin
      clock_edge(1'($dist_uniform(seed, 0, 1)), 1'b1);
      held_loads++;
    end
    for (int k = 0; k < COMPARATORS; k++)
      decoded[k][chain_code(model_chain, k) + 64] = 1'b1;
  endtask

  // A whole host load, the previous word checked as it comes back on tdo.
  word_t loaded_word;
  bit loaded_valid = 1'b0;

  task automatic load_word(input word_t word, input int reset_after = -1);
    word_t read_back;
    shift_word(word, reset_after, read_back);
    if (loaded_valid && reset_after < 0) begin
      readback_bits += CHAIN_BITS;
      if (read_back !== loaded_word) begin
        readback_errors++;
        mismatch($sformatf("read back %h, loaded %h", read_back, loaded_word));
      end
    end
    loaded_word  = model_chain;
    loaded_valid = 1'b1;
    load_shadow($dist_uniform(seed, 1, 3));
  endtask

  function automatic word_t same_codes(input int code);
    return {COMPARATORS{CODE_BITS'(code)}};
  endfunction

  function automatic word_t random_codes();
    word_t word;
    for (int k = 0; k < COMPARATORS; k++)
      word[k*CODE_BITS +: CODE_BITS] = CODE_BITS'($dist_uniform(seed, -64, 63));
    return word;
  endfunction

  initial begin
    word_t word;
    int expected_bits;

    // MODEL SELF-TEST
    if (expected_lines(0) !== 11'b0000111_1111 || expected_lines(63) !== 11'b0000000_0000
        || expected_lines(-64) !== 11'b1111111_1111 || expected_lines(-1) !== 11'b0001111_0000
        || expected_lines(-2) !== 11'b0001111_0001 || expected_lines(48) !== 11'b0000000_1111)
      mismatch("reference model fails its known answers");

    // ZERO CODE AFTER RESET
    #2 trim_rst_n = 1'b0;
    model_reset();
    #1 check_outputs();
    #20 trim_rst_n = 1'b1;
    #1 check_outputs();
    repeat (CHAIN_BITS + 5)
      clock_edge(1'b0, 1'b0);

    // EVERY CODE ON EVERY COMPARATOR
    // Comparator k takes code i + 9k, so each load holds fifteen different codes.
    for (int i = 0; i < 128; i++) begin
      for (int k = 0; k < COMPARATORS; k++)
        word[k*CODE_BITS +: CODE_BITS] = CODE_BITS'((i + 9 * k) % 128 - 64);
      load_word(word);
    end

    // DIRECTED WORDS
    load_word(same_codes(-64));
    load_word(same_codes(63));
    load_word(same_codes(0));
    load_word(same_codes(-1));
    for (int k = 0; k < COMPARATORS; k++)
      word[k*CODE_BITS +: CODE_BITS] = CODE_BITS'(k % 2 ? 63 : -64);
    load_word(word);
    for (int k = 0; k < COMPARATORS; k++)
      word[k*CODE_BITS +: CODE_BITS] = CODE_BITS'(k + 1);
    load_word(word);

    // SECOND LOAD WITH NO NEW WORD
    load_shadow(2);

    // RESETS DURING A SHIFT, THEN THE ZERO CODE
    for (int i = 0; i < 12; i++) begin
      load_word(random_codes(), $dist_uniform(seed, 1, CHAIN_BITS - 1));
      load_word(random_codes());
    end
    reset_pulse();
    loaded_word = '0;
    load_word(same_codes(0));

    // RANDOM WORDS
    for (int i = 0; i < RANDOM_LOADS; i++)
      load_word(random_codes());

    // COVERAGE CHECK
    // Short coverage means the stimulus is broken, so the run stops without a figure.
    expected_bits = 0;
    for (int k = 0; k < COMPARATORS; k++)
      for (int c = 0; c < 128; c++)
        expected_bits += decoded[k][c];
    $display("loads %0d, shift edges %0d, codes decoded %0d of %0d, bits read back %0d",
             load_number, shift_edges, expected_bits, COMPARATORS * 128, readback_bits);
    $display("held loads %0d, resets during a shift %0d", held_loads, mid_resets);
    if (expected_bits != COMPARATORS * 128 || shift_edges < 400 * CHAIN_BITS
        || readback_bits < 400 * CHAIN_BITS || held_loads < 400 || mid_resets < 12)
      $fatal(1, "coverage short of the bench's minimum");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
