// Icarus test of the capture, deadline forcing rule, VALID and power-down of adc_ctrl.
`timescale 1ns / 1ps

module logic_test;

  localparam real PERIOD = 25.0;
  localparam real TRACK = 6.25;
  localparam real RESET_DELAY = 0.3;  // rst follows the capture edge

  // Deadlines from the rising edge, about where the bank's window replicas place them at typical
  real deadline_at[5];
  real decided[5];

  initial begin
    for (int k = 0; k < 5; k++) decided[k] = 2.0 * PERIOD;
    deadline_at[4] = 11.0;
    deadline_at[3] = 13.3;
    deadline_at[2] = 15.6;
    deadline_at[1] = 17.9;
    deadline_at[0] = 20.2;
  end

  // PD rises just after time 0, as with the supply at power-up, so that the flops see its edge:
  // the synchroniser's clock is gated in power-down, so no clock edge resets them instead.
  logic CLK = 1'b0, PD = 1'b0, RANGE = 1'b0;
  initial #0.1 PD = 1'b1;
  logic [4:0] q = '0, done = '0, deadline = '0;
  wire  [4:0] D;
  wire        VALID;

  adc_ctrl dut (.CLK(CLK), .PD(PD), .RANGE(RANGE), .q(q), .done(done), .deadline(deadline),
                .D(D), .VALID(VALID));

  integer passed = 0, failed = 0, unknown = 0;

  // CLOCK
  initial forever begin
    CLK = 1'b1;
    #(TRACK);
    CLK = 1'b0;
    #(PERIOD - TRACK);
  end

  // REFERENCE
  // Code that a conversion must give, from the decision times and the deadlines alone.
  function automatic [4:0] expected_code(input [4:0] bits);
    integer highest_late;
    highest_late = -1;
    for (int k = 0; k < 5; k++)
      if (decided[k] > (deadline_at[k] < PERIOD ? deadline_at[k] : PERIOD)) highest_late = k;
    if (highest_late < 0) return bits;
    return (bits & ~((5'd1 << (highest_late + 1)) - 5'd1)) | (5'd1 << highest_late);
  endfunction

  // COMPARATORS
  // At each rising edge every comparator starts a conversion from decided[k] and bits[k]: reset with
  // rst, decide at decided[k] after the edge (never, for a time past the period), and see its
  // deadline rise at deadline_at[k] (never, for a time past the period) and fall with rst.
  logic [4:0] bits = '0;

  for (genvar k = 0; k < 5; k++) begin : comparator
    always @(posedge CLK) begin : decision
      real at;
      logic value;
      at = decided[k];
      value = bits[k];
      #(RESET_DELAY);
      q[k] = 1'b0;
      done[k] = 1'b0;
      if (at > RESET_DELAY && at < PERIOD - 0.1) begin
        #(at - RESET_DELAY);
        q[k] = value;
        done[k] = 1'b1;
      end
    end

    always @(posedge CLK) begin : window
      real at;
      at = deadline_at[k];
      #(RESET_DELAY);
      deadline[k] = 1'b0;
      if (at < PERIOD - 0.1) begin
        #(at - RESET_DELAY);
        deadline[k] = 1'b1;
      end
    end
  end

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s (time %0t)", name, $time);
    end
  endtask

  // Runs one conversion and judges its capture at the next rising edge.
  task automatic case_run(input string name, input [4:0] code_bits, input logic valid_expected);
    logic [4:0] want;
    want = expected_code(code_bits);
    bits = code_bits;
    @(posedge CLK);
    @(posedge CLK);
    #1;
    check($sformatf("%s: D = %b, want %b", name, D, want), D === want);
    check($sformatf("%s: VALID = %b, want %b", name, VALID, valid_expected), VALID === valid_expected);
  endtask

  // UNKNOWNS
  // After the release from power-down every capture must give known outputs.
  logic released = 1'b0;
  always @(posedge CLK) if (released) begin
    #1;
    if ((^{D, VALID}) === 1'bx) unknown++;
    check($sformatf("D = %b, VALID = %b known after a capture", D, VALID), (^{D, VALID}) !== 1'bx);
  end

  // CASES
  real never = 30.0;

  task automatic times(input real t4, input real t3, input real t2, input real t1, input real t0);
    decided[4] = t4;
    decided[3] = t3;
    decided[2] = t2;
    decided[1] = t1;
    decided[0] = t0;
  endtask

  task automatic in_time;
    times(6.9, 8.0, 10.0, 12.0, 14.0);
  endtask

  initial begin
    #3;
    check("D and VALID low in power-down", D === 5'd0 && VALID === 1'b0);

    // release 1 ns before a rising edge: the synchroniser takes two edges and VALID comes with the
    // fourth capture
    @(negedge CLK);
    #(PERIOD - TRACK - 1.0);
    PD = 1'b0;
    released = 1'b1;
    in_time;
    bits = 5'b10110;
    repeat (4) @(posedge CLK);
    #1;
    check("VALID low on the second capture", VALID === 1'b0);
    in_time;
    case_run("all decided in time", 5'b10110, 1'b1);

    // each comparator missing its deadline and never deciding
    for (int k = 4; k >= 0; k--) begin
      in_time;
      for (int j = k; j >= 0; j--) decided[j] = never;
      case_run($sformatf("comparator %0d never decides", k), 5'b11011, 1'b1);
    end

    // each comparator deciding after its deadline but before capture, with the ones below
    // still in time
    for (int k = 4; k >= 0; k--) begin
      in_time;
      decided[k] = deadline_at[k] + 0.5;
      case_run($sformatf("comparator %0d late before capture, q = 0", k), 5'b00000, 1'b1);
      case_run($sformatf("comparator %0d late before capture, q = 1", k), 5'b11111, 1'b1);
    end

    // each comparator deciding just before its deadline is not forced
    for (int k = 4; k >= 0; k--) begin
      in_time;
      decided[k] = deadline_at[k] - 0.2;
      case_run($sformatf("comparator %0d just in time", k), 5'b01010, 1'b1);
    end

    // a deadline that comes only after the capture, from a late release: the capture judges done
    for (int k = 4; k >= 0; k--) begin
      real saved;
      saved = deadline_at[k];
      in_time;
      deadline_at[k] = never;
      decided[k] = 24.0;
      case_run($sformatf("comparator %0d decided before a capture that came before its deadline", k),
               5'b01101, 1'b1);
      decided[k] = never;
      case_run($sformatf("comparator %0d undecided at a capture that came before its deadline", k),
               5'b01101, 1'b1);
      deadline_at[k] = saved;
    end

    // comparator 4 metastable, resolving to 1 at 24 ns: 16, not 24
    times(24.0, never, never, never, never);
    case_run("comparator 4 resolves at 24 ns", 5'b10000, 1'b1);
    check("comparator 4 resolves at 24 ns gives 16", D === 5'b10000);

    // only comparators 1 and 0 run out of time after a late release above them
    times(10.5, 13.0, 15.0, never, never);
    case_run("comparators 1 and 0 out of time", 5'b10000, 1'b1);
    check("comparators 1 and 0 out of time give 18", D === 5'b10010);

    // two comparators late: the higher one is forced
    in_time;
    decided[3] = never;
    decided[1] = never;
    case_run("comparators 3 and 1 late", 5'b10101, 1'b1);

    // RANGE change: the next capture is flagged, later ones are valid again
    RANGE = 1'b1;
    @(posedge CLK);
    #1;
    check("VALID low on the capture after a RANGE change", VALID === 1'b0);
    in_time;
    case_run("captures after a RANGE change", 5'b00111, 1'b1);

    // power-down during a conversion clears D and VALID at once
    @(posedge CLK);
    #10;
    PD = 1'b1;
    released = 1'b0;
    #1;
    check("power-down entry clears D and VALID", D === 5'd0 && VALID === 1'b0);
    #(3 * PERIOD);
    check("D and VALID stay low in power-down", D === 5'd0 && VALID === 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $display("unknown_outputs = %0d", unknown);
    if (failed != 0) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
