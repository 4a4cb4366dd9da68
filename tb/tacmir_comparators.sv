// Tacmir behavioural comparator array

`timescale 1ns / 1ps

module tacmir_comparators #(
    parameter real DELAY_NS = 7.0
) (
    input  logic        tap_en,
    input  logic [ 2:0] tap,
    input  logic        input_en,
    input  logic [34:0] trim,
    output logic [ 7:1] c
);

  // Currents are in nA, so the LSB is 1000 and the tap's half step is Iref/256
  localparam real LSB = 1000.0;
  localparam real TAP_HALF_STEP = 31.25;
  localparam int MID_CODE = 16;

  // Initialise in the declarations, so that no process at time zero overwrites the testbench's set
  real        untrimmed[1:7] = '{1000.0, 2000.0, 3000.0, 4000.0, 5000.0, 6000.0, 7000.0};
  real        step     [1:7] = '{62.5, 62.5, 62.5, 62.5, 62.5, 62.5, 62.5};
  real        column = 0.0;
  logic       override = 1'b0;
  logic [7:1] pattern = '0;
  logic [7:1] decision;
  int         revision = 0;

  // Threshold of slice k at a trim code, the slice's own half step included
  function automatic real threshold(int k, int code);
    return untrimmed[k] + step[k] * (code - MID_CODE) + step[k] / 2.0;
  endfunction

  // Current into the splitter with the steering as the logic sets it
  function automatic real level();
    real total;
    total = 0.0;
    if (input_en) total += column;
    if (tap_en) total += tap * LSB + TAP_HALF_STEP;
    return total;
  endfunction

  function automatic logic [4:0] code_of(int k);
    return trim[5*(k-1)+:5];
  endfunction

  task automatic set_slice(int k, real untrimmed_na, real step_na);
    untrimmed[k] = untrimmed_na;
    step[k] = step_na;
    revision++;
  endtask

  task automatic set_column(real column_na);
    column = column_na;
    override = 1'b0;
    revision++;
  endtask

  task automatic set_pattern(logic [7:1] value);
    pattern  = value;
    override = 1'b1;
    revision++;
  endtask

  // Decide every slice; an unknown control or trim bit gives an unknown output.
  // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is
  // known, so the reduction XOR finds the unknowns here.
  always @(tap_en, tap, input_en, trim, revision) begin
    if (override) decision = pattern;
    else if ((^{tap_en, tap, input_en, trim}) === 1'bx) decision = 'x;
    else
      for (int k = 1; k <= 7; k++) decision[k] = level() > threshold(k, code_of(k));
  end

  // Delay every change so that no output moves in the same step as a clock edge
  assign #(DELAY_NS) c = decision;

endmodule
