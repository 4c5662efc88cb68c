// Capture, deadline forcing rule, output register, power-down release and VALID of the converter.
`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       CLK,
    input  logic       PD,        // asynchronous, 1 powers down
    input  logic       RANGE,
    input  logic [4:0] q,         // comparator decisions, 1 = above threshold
    input  logic [4:0] done,      // 1 once a comparator has decided
    input  logic [4:0] deadline,  // window replicas, high from each deadline to the latch reset
    output logic [4:0] D,
    output logic       VALID
);

  // POWER-DOWN SYNCHRONISER
  // PD clears every flop asynchronously (synthesis gives the kit flops' active-low RESET_B one
  // shared inverter). The synchroniser's two flops are clocked only from the release until
  // running is set, through a clock gate whose latch takes its enable while CLK is low, so the
  // release passes only whole clock pulses and the first comes with the next rising edge, as for
  // an ungated clock. In power-down only the two clock gates' latches see CLK, and once running
  // is set the synchroniser's flops are no longer clocked.
  logic pd_n, sync_enable, sync_clock, sync_first, running;

  assign pd_n = ~PD;
  assign sync_enable = pd_n & ~running;

  sg13g2_lgcp_1 sync_gate (
      .CLK (CLK),
      .GATE(sync_enable),
      .GCLK(sync_clock)
  );

  always_ff @(posedge sync_clock or posedge PD)
    if (PD) begin
      sync_first <= 1'b0;
      running    <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      running    <= sync_first;
    end

  // CLOCK GATE
  // Captures start once the release has passed the synchroniser.
  logic capture_clock;

  sg13g2_lgcp_1 gate (
      .CLK (CLK),
      .GATE(running),
      .GCLK(capture_clock)
  );

  // DEADLINES
  // Each comparator's deadline rises at the end of a replica of its decision window, timed from
  // its own release, and stays high until the latches reset. A comparator is in time when its
  // done was high at that edge, or, while its deadline has not come (a late release), when its
  // done is high at the capture, so the capture edge is the last deadline. kept is only read while
  // its deadline is high, that is after the edge that loaded it.
  logic [4:0] kept, in_time, late;

  for (genvar k = 0; k < 5; k++) begin : sample
    always_ff @(posedge deadline[k] or posedge PD)
      if (PD) kept[k] <= 1'b0;
      else kept[k] <= done[k];

    assign in_time[k] = deadline[k] ? kept[k] : done[k];
  end

  assign late = ~in_time;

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
  // captures counts the captures after the release and stops at 3, so VALID comes with the
  // fourth.
  logic [1:0] captures;
  logic       range_before;

  always_ff @(posedge capture_clock or posedge PD)
    if (PD) begin
      D            <= 5'd0;
      VALID        <= 1'b0;
      captures     <= 2'd0;
      range_before <= 1'b0;
    end else begin
      D            <= code;
      VALID        <= (captures == 2'd3) && (RANGE == range_before);
      captures     <= (captures == 2'd3) ? captures : captures + 2'd1;
      range_before <= RANGE;
    end

endmodule
