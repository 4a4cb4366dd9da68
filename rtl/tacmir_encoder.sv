// Tacmir thermometer encoder

module tacmir_encoder (
    input  logic [7:1] c,
    output logic [2:0] code
);

  // Take parities of the thermometer taps
  assign code[2] = c[4];
  assign code[1] = c[2] ^ c[4] ^ c[6];
  assign code[0] = ^c;

endmodule
