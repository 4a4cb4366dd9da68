// Tacmir comparator sampler

module tacmir_sampler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:1] c,
    output logic [7:1] c_sampled
);

  // Sample every rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) c_sampled <= '0;
    else c_sampled <= c;
  end

endmodule
