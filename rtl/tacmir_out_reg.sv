// Tacmir output register

module tacmir_out_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    output logic [2:0] b
);

  // Register the encoded sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) b <= 3'b000;
    else b <= code;
  end

endmodule
