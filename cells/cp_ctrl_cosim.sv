// ngspice's d_cosim connects one input and one output vector, first element on the top bit.
// The shim reports an error when ngspice steps back further than one tick, as it does after a
// rejected step at an edge, so the tick is 100 ns. This file is compiled first and cp_ctrl,
// which has no delays, takes its timescale.
`timescale 1us / 100ns

module cp_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [1:0] outputs
);

  cp_ctrl control (
      .clk     (inputs[4]),
      .rst_n   (inputs[3]),
      .en      (inputs[2]),
      .regulate(inputs[1]),
      .skip    (inputs[0]),
      .pump_en (outputs[1]),
      .rdy     (outputs[0])
  );

endmodule
