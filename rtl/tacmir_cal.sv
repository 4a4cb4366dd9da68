// Tacmir calibration controller

module tacmir_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 7:1] c,
    output logic        tap_en,
    output logic [ 2:0] tap,
    output logic        input_en,
    output logic        cal_done,
    output logic [34:0] trim
);

  localparam logic [2:0] LAST_SLOT = 3'd5;
  localparam logic [2:0] LAST_TAP = 3'd7;
  localparam logic [2:0] DONE_SLOT = 3'd1;

  logic [2:0] slot;

  // Step the slot and tap counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot     <= 3'd0;
      tap      <= 3'd1;
      tap_en   <= 1'b1;
      input_en <= 1'b0;
      cal_done <= 1'b0;
    end else if (tap_en) begin
      if (slot == LAST_SLOT) begin
        slot <= 3'd0;
        if (tap == LAST_TAP) begin
          tap_en   <= 1'b0;
          input_en <= 1'b1;
        end else begin
          tap <= tap + 3'd1;
        end
      end else begin
        slot <= slot + 3'd1;
      end
    end else if (!cal_done) begin
      slot <= slot + 3'd1;
      if (slot == DONE_SLOT) cal_done <= 1'b1;
    end
  end

  // Search each comparator's code, bit 4 first
  for (genvar k = 1; k <= 7; k++) begin : g_comparator
    logic       active;
    logic [4:0] capture;
    logic [4:0] trial;

    assign active = tap_en && (tap == 3'(k));

    // Decode the slot into per-bit enables
    assign capture[4] = active && (slot == 3'd0);
    assign capture[3] = active && (slot == 3'd1);
    assign capture[2] = active && (slot == 3'd2);
    assign capture[1] = active && (slot == 3'd3);
    assign capture[0] = active && (slot == 3'd5);
    assign trial[4]   = 1'b0;
    assign trial[3]   = capture[4];
    assign trial[2]   = capture[3];
    assign trial[1]   = capture[2];
    assign trial[0]   = capture[1];

    // Keep each bit out of the others' logic so that a metastable capture stays put
    for (genvar i = 0; i < 5; i++) begin : g_bit
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trim[5*(k-1)+i] <= (i == 4);
        else if (capture[i]) trim[5*(k-1)+i] <= c[k];
        else if (trial[i]) trim[5*(k-1)+i] <= 1'b1;
      end
    end
  end

endmodule
