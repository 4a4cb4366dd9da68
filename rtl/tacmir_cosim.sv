// Tacmir d_cosim wrapper

// Hide the wrapper from synthesis, which would otherwise take it as the top
`ifndef SYNTHESIS

module tacmir_cosim (
    input  logic [ 8:0] in,
    output logic [43:0] out
);

  // Pack every port into one vector each way, since vlnggen reorders ports
  tacmir_logic u_logic (
      .clk     (in[0]),
      .rst_n   (in[1]),
      .c       (in[8:2]),
      .b       (out[2:0]),
      .cal_done(out[3]),
      .input_en(out[4]),
      .tap_en  (out[5]),
      .tap     (out[8:6]),
      .trim    (out[43:9])
  );

endmodule

`endif
