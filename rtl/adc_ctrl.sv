// Capture, deadline forcing rule, output register, power-down release and VALID of the converter.
`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       CLK,
    input  logic       PD,        // asynchronous, 1 powers down
    input  logic       RANGE,
    input  logic [4:0] q,         // comparator decisions, 1 = above threshold
    input  logic [4:0] done,      // 1 once a comparator has decided
    input  logic [4:0] deadline,  // clock chain taps, one rising edge per conversion each
    output logic [4:0] D,
    output logic       VALID
);

  // POWER-DOWN SYNCHRONISER
  // Runs on the ungated clock so that it sees PD in both directions.
  logic sync_first, running;

  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      sync_first <= 1'b0;
      running    <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      running    <= sync_first;
    end

  // CLOCK GATE
  logic capture_clock;

  sg13g2_lgcp_1 gate (
      .CLK (CLK),
      .GATE(running),
      .GCLK(capture_clock)
  );

  // DEADLINES
  // Each done is sampled once, at its own tap, so a comparator that was only released late
  // still has its whole slot. The taps stay quiet in power-down.
  logic [4:0] late;

  for (genvar k = 0; k < 5; k++) begin : sample
    always_ff @(posedge deadline[k] or posedge PD)
      if (PD) late[k] <= 1'b0;
      else late[k] <= ~done[k];
  end

  // FORCING RULE
  // The highest comparator that missed its deadline is forced to 1 and every bit below it to 0.
  logic [4:0] code;
  logic       forced;

  always_comb begin
    code   = q;
    forced = 1'b0;
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      if (forced) code[bit_index] = 1'b0;
      else if (late[bit_index]) begin
        code[bit_index] = 1'b1;
        forced          = 1'b1;
      end
  end

  // CAPTURE AND VALID
  logic [2:0] captures;
  logic       range_before;

  always_ff @(posedge capture_clock or posedge PD)
    if (PD) begin
      D            <= 5'd0;
      VALID        <= 1'b0;
      captures     <= 3'd0;
      range_before <= 1'b0;
    end else begin
      D            <= code;
      VALID        <= (captures >= 3'd3) && (RANGE == range_before);
      captures     <= (captures == 3'd4) ? captures : captures + 3'd1;
      range_before <= RANGE;
    end

endmodule
