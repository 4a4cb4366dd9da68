// Tacmir logic testbench

`timescale 1ns / 1ps

module tacmir_logic_tb;

  localparam real PERIOD_NS = 40.0;
  localparam real LSB = 1000.0;
  localparam real TAP_HALF_STEP = 31.25;

  // Edges are numbered from the first rising edge after RST_N rises
  localparam int SYNC_EDGES = 2;
  localparam int SLOTS = 6;
  localparam int FIRST_DECISION_EDGE = SYNC_EDGES + 1;
  localparam int STEER_EDGE = SYNC_EDGES + 7 * SLOTS;
  localparam int CAL_DONE_EDGE = STEER_EDGE + 2;

  localparam int MAX_EDGES = 1023;
  localparam int REPORTED_FAILURES = 40;
  localparam logic [34:0] START_TRIM = {7{5'b10000}};

  logic        clk;
  logic        rst_n;
  logic [ 7:1] c;
  logic [ 2:0] b;
  logic        cal_done;
  logic        input_en;
  logic        tap_en;
  logic [ 2:0] tap;
  logic [34:0] trim;

  int          checks;
  int          failures;
  int          edge_number;
  logic [ 7:1] sampled                                     [0:MAX_EDGES];
  int          final_code                                  [      1:7];
  real         held_column;
  string       run_name;
  integer      seed;
  logic [34:0] targets_a;
  logic [34:0] targets_b;

  // Column samples after CAL_DONE and the DAC steps of the boundary sets, in nA
  real         samples                                     [0:15] = '{
      4500.0, -500.0, 8500.0, 500.0, 7500.0, 1500.0, 6500.0, 2500.0,
      5500.0, 3500.0, 8500.0, 4500.0, 500.0, 6500.0, -500.0, 7500.0
  };
  real         steps                                       [1:7] = '{
      55.0, 70.0, 62.5, 48.0, 75.0, 60.0, 66.0
  };

  tacmir_logic dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .c       (c),
      .b       (b),
      .cal_done(cal_done),
      .input_en(input_en),
      .tap_en  (tap_en),
      .tap     (tap),
      .trim    (trim)
  );

  tacmir_comparators comparators (
      .tap_en  (tap_en),
      .tap     (tap),
      .input_en(input_en),
      .trim    (trim),
      .c       (c)
  );

  initial clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  // Count a check and report the first failures
  task automatic check(logic pass, string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("logic_tb: FAIL %s, edge %0d: %s", run_name, edge_number, what);
      if (failures == REPORTED_FAILURES) $display("logic_tb: further failures are counted only");
    end
  endtask

  function automatic logic [2:0] encode(logic [7:1] value);
    return {value[4], value[2] ^ value[4] ^ value[6], ^value};
  endfunction

  function automatic logic is_thermometer(logic [7:1] value);
    return (^value) !== 1'bx && ((value & (value + 7'd1)) == 7'd0);
  endfunction

  function automatic logic [43:0] outputs();
    return {b, cal_done, input_en, tap_en, tap, trim};
  endfunction

  // Schedule by edge number
  function automatic int first_edge(int k);
    return FIRST_DECISION_EDGE + SLOTS * (k - 1);
  endfunction

  function automatic int last_edge(int k);
    return first_edge(k) + SLOTS - 1;
  endfunction

  function automatic logic [2:0] expected_tap(int n);
    int k;
    k = 1;
    for (int j = 1; j <= 6; j++) if (n >= last_edge(j)) k = j + 1;
    return 3'(k);
  endfunction

  // Decided bits equal the final code's, the bit under trial is 1 and the rest are 0
  function automatic logic [4:0] expected_code(int k, int n);
    int         decided;
    logic [4:0] mask;
    if (n < first_edge(k)) return 5'b10000;
    if (n >= last_edge(k)) return 5'(final_code[k]);
    decided = n - first_edge(k) + 1;
    if (decided > 4) decided = 4;
    mask = 5'b11111 << (5 - decided);
    return (5'(final_code[k]) & mask) | (5'b00001 << (4 - decided));
  endfunction

  // Highest code whose threshold lies below the tap, else 0
  function automatic int search_result(int k);
    real tap_level;
    int  code;
    tap_level = k * LSB + TAP_HALF_STEP;
    code = 0;
    for (int trial = 0; trial < 32; trial++)
      if (comparators.threshold(k, trial) < tap_level) code = trial;
    return code;
  endfunction

  function automatic logic [7:1] trimmed_thermometer(real column_na);
    logic [7:1] value;
    for (int k = 1; k <= 7; k++) value[k] = column_na > comparators.threshold(k, final_code[k]);
    return value;
  endfunction

  task automatic check_start_state(string when);
    check(tap === 3'd1 && tap_en === 1'b1 && input_en === 1'b0 && cal_done === 1'b0,
          $sformatf("%s: tap %b tap_en %b input_en %b cal_done %b, expected the start state",
                    when, tap, tap_en, input_en, cal_done));
    check(trim === START_TRIM, $sformatf("%s: trim %b, expected every code at 10000", when, trim));
    check(b === 3'd0, $sformatf("%s: B %b, expected 000", when, b));
  endtask

  // Check every output just after edge n
  task automatic check_edge(int n);
    logic [7:1] previous;
    logic [2:0] expected_b;

    check(tap === expected_tap(n), $sformatf("tap %b, expected %b", tap, expected_tap(n)));
    check(tap_en === (n < STEER_EDGE), $sformatf("tap_en %b", tap_en));
    check(input_en === (n >= STEER_EDGE), $sformatf("input_en %b", input_en));
    check(cal_done === (n >= CAL_DONE_EDGE), $sformatf("cal_done %b", cal_done));

    for (int k = 1; k <= 7; k++)
      check(trim[5*(k-1)+:5] === expected_code(k, n),
            $sformatf("comparator %0d code %b, expected %b", k, trim[5*(k-1)+:5],
                      expected_code(k, n)));

    // B shows the C sampled one edge earlier
    previous = sampled[n-1];
    expected_b = n <= FIRST_DECISION_EDGE ? 3'd0 : encode(previous);
    check(b === expected_b, $sformatf("B %b, expected %b for C %b sampled on edge %0d", b,
                                      expected_b, previous, n - 1));
    if (n > FIRST_DECISION_EDGE && is_thermometer(previous))
      check(b === 3'($countones(previous)), $sformatf("B %b for thermometer code %b", b, previous));

    if (n == STEER_EDGE) begin
      $display("logic_tb: %s: codes %0d %0d %0d %0d %0d %0d %0d on edge %0d", run_name,
               trim[4:0], trim[9:5], trim[14:10], trim[19:15], trim[24:20], trim[29:25],
               trim[34:30], n);
      for (int k = 1; k <= 7; k++)
        check(trim[5*(k-1)+:5] === 5'(final_code[k]),
              $sformatf("final code of comparator %0d is %0d, expected %0d", k,
                        trim[5*(k-1)+:5], final_code[k]));
    end

    if (n == CAL_DONE_EDGE) begin
      check(b === encode(trimmed_thermometer(held_column)),
            $sformatf("first code %0d at CAL_DONE, expected %0d for %.1f nA", b,
                      encode(trimmed_thermometer(held_column)), held_column));
      $display("logic_tb: %s: CAL_DONE on edge %0d with first code %0d", run_name, n, b);
    end
  endtask

  // Run one clock: check after the edge, drive the comparators, check that nothing moved
  task automatic next_edge(logic use_pattern, logic [7:1] value, real column_na);
    logic [43:0] after_edge;
    @(posedge clk);
    edge_number++;
    sampled[edge_number] = c;
    #1 check_edge(edge_number);
    after_edge = outputs();
    #1;
    if (use_pattern) comparators.set_pattern(value);
    else comparators.set_column(column_na);
    #33 check(outputs() === after_edge, "outputs moved between edges");
  endtask

  task automatic apply_reset(logic running);
    rst_n = 1'b0;
    if (running) #1 check_start_state("reset asserted");
    repeat (3) begin
      @(posedge clk);
      #1 check_start_state("reset held");
    end
  endtask

  // Calibrate from a reset, then convert; stop_edge > 0 leaves the run there for the next reset
  task automatic calibrate(string name, real column_na, int stop_edge, int conversions,
                           logic sweep);
    for (int k = 1; k <= 7; k++) final_code[k] = search_result(k);
    apply_reset(rst_n !== 1'b0);
    run_name = name;
    $display("logic_tb: %s: expecting codes %0d %0d %0d %0d %0d %0d %0d, column %.1f nA", name,
             final_code[1], final_code[2], final_code[3], final_code[4], final_code[5],
             final_code[6], final_code[7], column_na);

    // Release between edges
    held_column = column_na;
    comparators.set_column(column_na);
    #9 rst_n = 1'b1;
    edge_number = 0;

    while (edge_number < CAL_DONE_EDGE) begin
      if (stop_edge > 0 && edge_number == stop_edge) begin
        $display("logic_tb: %s: reset asserted after edge %0d", name, edge_number);
        return;
      end
      next_edge(1'b0, '0, column_na);
    end

    // Convert one independent sample a clock
    for (int i = 0; i < conversions; i++) next_edge(1'b0, '0, samples[i%16]);
    $display("logic_tb: %s: %0d conversions after CAL_DONE", name, conversions);

    // Drive every value of C, bubbles included, and flush the pipeline
    if (sweep) begin
      for (int value = 0; value < 128; value++) begin
        next_edge(1'b1, 7'(value), 0.0);
        if (value > 0)
          check(sampled[edge_number] === 7'(value - 1),
                $sformatf("C %b on the sweep, expected %b", sampled[edge_number], 7'(value - 1)));
      end
      next_edge(1'b0, '0, column_na);
      check(sampled[edge_number] === 7'd127, "C on the sweep's last edge");
      next_edge(1'b0, '0, column_na);
      $display("logic_tb: %s: encoder checked on all 128 values of C", name);
    end
    $display("logic_tb: %s: reset asserted during conversion", name);
  endtask

  // Slice sets
  task automatic set_nominal();
    for (int k = 1; k <= 7; k++) comparators.set_slice(k, k * LSB + 20.0 * (k - 4), 62.5);
  endtask

  // Put each threshold 1 nA to one side of the tap at its target code
  task automatic set_boundary(logic [34:0] targets, real side);
    int target;
    for (int k = 1; k <= 7; k++) begin
      target = targets[5*(k-1)+:5];
      comparators.set_slice(
          k, k * LSB + TAP_HALF_STEP + side - steps[k] * (target - 16) - steps[k] / 2.0, steps[k]);
    end
  endtask

  task automatic set_offset(int k, real offset_na);
    comparators.set_slice(k, k * LSB + offset_na, 62.5);
  endtask

  function automatic real uniform(real low, real high);
    return low + (high - low) * (($random(seed) & 32'h7fffffff) / 2147483647.0);
  endfunction

  task automatic set_random();
    for (int k = 1; k <= 7; k++)
      comparators.set_slice(k, k * LSB + uniform(-900.0, 900.0), uniform(50.0, 75.0));
  endtask

  task automatic expect_codes(string name, logic [34:0] codes);
    run_name = name;
    for (int k = 1; k <= 7; k++)
      check(search_result(k) == codes[5*(k-1)+:5],
            $sformatf("slice set places comparator %0d at %0d, intended %0d", k, search_result(k),
                      codes[5*(k-1)+:5]));
  endtask

  // Pack seven codes as trim packs them, comparator 1 lowest
  function automatic logic [34:0] codes(int c1, int c2, int c3, int c4, int c5, int c6, int c7);
    return {5'(c7), 5'(c6), 5'(c5), 5'(c4), 5'(c3), 5'(c2), 5'(c1)};
  endfunction

  initial begin
    targets_a = codes(16, 8, 4, 2, 1, 31, 0);
    targets_b = codes(24, 20, 18, 17, 15, 30, 12);
    checks = 0;
    failures = 0;
    edge_number = 0;
    seed = 2027;
    run_name = "power-up";
    rst_n = 1'b0;

    set_nominal();
    calibrate("nominal", -500.0, 0, 16, 1'b1);

    set_boundary(targets_a, -1.0);
    expect_codes("below_a", targets_a);
    calibrate("below_a", 4500.0, 0, 8, 1'b0);

    set_boundary(targets_a, 1.0);
    expect_codes("above_a", codes(15, 7, 3, 1, 0, 30, 0));
    calibrate("above_a", 8500.0, 0, 8, 1'b0);

    set_random();
    calibrate("random_1", 2500.0, 23, 0, 1'b0);

    set_boundary(targets_b, -1.0);
    expect_codes("below_b", targets_b);
    calibrate("below_b", 500.0, 0, 8, 1'b0);

    set_boundary(targets_b, 1.0);
    expect_codes("above_b", codes(23, 19, 17, 16, 14, 29, 11));
    calibrate("above_b", 6500.0, 0, 8, 1'b0);

    set_random();
    calibrate("random_2", 4500.0, STEER_EDGE + 1, 0, 1'b0);

    for (int k = 1; k <= 7; k++) set_offset(k, -1500.0);
    expect_codes("top", codes(31, 31, 31, 31, 31, 31, 31));
    calibrate("top", 7500.0, 0, 8, 1'b0);

    for (int k = 1; k <= 7; k++) set_offset(k, 1500.0);
    expect_codes("bottom", codes(0, 0, 0, 0, 0, 0, 0));
    calibrate("bottom", 1500.0, 0, 8, 1'b0);

    for (int k = 1; k <= 7; k++) set_offset(k, k % 2 ? 1500.0 : -1500.0);
    expect_codes("alternate", codes(0, 31, 0, 31, 0, 31, 0));
    calibrate("alternate", 3500.0, 1, 0, 1'b0);

    set_random();
    calibrate("random_3", 5500.0, 0, 8, 1'b0);

    set_random();
    calibrate("random_4", -500.0, 0, 8, 1'b0);

    // End on a reset during conversion
    run_name = "end";
    apply_reset(1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("logic_tb: timed out");
    $finish;
  end

endmodule
