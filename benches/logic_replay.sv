// Runs the logic's RTL on the inputs that a transient of the core recorded, for the benches
// that simulate the core alone (benches/record_replay.sp). tools/replay.tcl writes the events
// file, one line "TIME_PS INPUT VALUE" per change, in time order, with every input at time 0.
// INPUT numbers CLK, PD, RANGE, q[4:0], done[4:0], deadline[4:0] as 0 to 17, from q4 down;
// INPUT 18 asks for a reading, with the conversion's index as VALUE. Each reading prints
// "read INDEX D VALID", with x for an unknown bit.
`timescale 1ps / 1ps

module logic_replay;
  logic CLK, PD, RANGE;
  logic [4:0] q, done, deadline;
  logic [4:0] D;
  logic VALID;

  adc_ctrl dut (
      .CLK(CLK),
      .PD(PD),
      .RANGE(RANGE),
      .q(q),
      .done(done),
      .deadline(deadline),
      .D(D),
      .VALID(VALID)
  );

  string path;
  int events, fields, input_number, value, lines;
  longint time_ps;

  initial begin
    if (!$value$plusargs("events=%s", path)) $fatal(1, "replay: no +events=FILE");
    events = $fopen(path, "r");
    if (events == 0) $fatal(1, "replay: cannot read %s", path);
    lines = 0;
    while (!$feof(events)) begin
      fields = $fscanf(events, "%d %d %d\n", time_ps, input_number, value);
      if (fields == -1) break;
      lines++;
      if (fields != 3) $fatal(1, "replay: %s line %0d: cannot read it", path, lines);
      if (time_ps < $time) $fatal(1, "replay: %s line %0d: time goes back", path, lines);
      #(time_ps - $time);
      if (input_number == 0) CLK = value[0];
      else if (input_number == 1) PD = value[0];
      else if (input_number == 2) RANGE = value[0];
      else if (input_number < 8) q[7-input_number] = value[0];
      else if (input_number < 13) done[12-input_number] = value[0];
      else if (input_number < 18) deadline[17-input_number] = value[0];
      else if (input_number == 18) begin
        #0;  // let the changes at this instant settle first
        $display("read %0d %b %b", value, D, VALID);
      end else $fatal(1, "replay: %s line %0d: no input %0d", path, lines, input_number);
    end
    $fclose(events);
    $display("replayed %0d lines", lines);
    $finish(0);
  end
endmodule
