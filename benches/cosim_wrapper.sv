// One input and one output vector around the logic, as ngspice's d_cosim expects.
`timescale 1ns / 1ps

module adc_ctrl_cosim (
    input  logic [12:0] inputs,   // CLK PD RANGE q[4:0] done[4:0], first is the MSB
    output logic [5:0]  outputs   // D[4:0] VALID
);

  adc_ctrl logic_core (
      .CLK  (inputs[12]),
      .PD   (inputs[11]),
      .RANGE(inputs[10]),
      .q    (inputs[9:5]),
      .done (inputs[4:0]),
      .D    (outputs[5:1]),
      .VALID(outputs[0])
  );

endmodule
