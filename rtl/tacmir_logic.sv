// Tacmir logic top

module tacmir_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 7:1] c,
    output logic [ 2:0] b,
    output logic        cal_done,
    output logic        input_en,
    output logic        tap_en,
    output logic [ 2:0] tap,
    output logic [34:0] trim
);

  logic       rst_sync_n;
  logic [7:1] c_sampled;
  logic [2:0] code;

  tacmir_reset_sync u_reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_sync_n)
  );

  tacmir_cal u_cal (
      .clk     (clk),
      .rst_n   (rst_sync_n),
      .c       (c),
      .tap_en  (tap_en),
      .tap     (tap),
      .input_en(input_en),
      .cal_done(cal_done),
      .trim    (trim)
  );

  tacmir_sampler u_sampler (
      .clk      (clk),
      .rst_n    (rst_sync_n),
      .c        (c),
      .c_sampled(c_sampled)
  );

  tacmir_encoder u_encoder (
      .c   (c_sampled),
      .code(code)
  );

  tacmir_out_reg u_out_reg (
      .clk  (clk),
      .rst_n(rst_sync_n),
      .code (code),
      .b    (b)
  );

endmodule
