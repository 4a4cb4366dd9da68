// Tacmir reset test

`timescale 1ns / 1ps

module tacmir_reset_tb;

  localparam real PERIOD_NS = 40.0;
  localparam int RESET_EDGES = 4;
  localparam int SAMPLED_EDGES = 46 + 24;
  localparam int REPORTED_EDGES = 10;

  logic        clk;
  logic        rst_n;
  logic [ 7:1] c;
  logic [ 2:0] b;
  logic        cal_done;
  logic        input_en;
  logic        tap_en;
  logic [ 2:0] tap;
  logic [34:0] trim;

  int          unknown_bits;
  int          sampled_bits;
  int          reported;
  logic [43:0] outputs;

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

  initial begin
    unknown_bits = 0;
    sampled_bits = 0;
    reported = 0;

    // Hold reset from time zero, every flop still unknown
    rst_n = 1'b0;
    for (int k = 1; k <= 7; k++) comparators.set_slice(k, k * 1000.0 + 150.0 * (k - 4), 62.5);
    comparators.set_column(4500.0);
    repeat (RESET_EDGES) @(posedge clk);
    #10 rst_n = 1'b1;
    $display("reset_tb: RST_N released at %0t ps", $time);

    // Sample every output bit just after each edge, changing the column every clock
    for (int n = 1; n <= SAMPLED_EDGES; n++) begin
      @(posedge clk);
      #1 outputs = {b, cal_done, input_en, tap_en, tap, trim};
      sampled_bits += $bits(outputs);
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
      if ((^outputs) === 1'bx && reported < REPORTED_EDGES) begin
        reported++;
        $display("reset_tb: edge %0d: B %b cal_done %b input_en %b tap_en %b tap %b trim %b", n,
                 b, cal_done, input_en, tap_en, tap, trim);
      end
      if (n == 46) $display("reset_tb: edge 46: cal_done %b, B %b", cal_done, b);
      #1 comparators.set_column((n % 9) * 1000.0 - 500.0);
    end

    $display("reset_tb: %0d output bits sampled on %0d edges", sampled_bits, SAMPLED_EDGES);
    $display("sampled_bits = %0d", sampled_bits);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
