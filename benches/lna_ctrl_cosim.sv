// lna_ctrl with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  logic [2:0] inputs,   // clk, rst_n, hl_req
    output logic [1:0] outputs   // hl, ready
);

  lna_ctrl control (
      .clk   (inputs[2]),
      .rst_n (inputs[1]),
      .hl_req(inputs[0]),
      .hl    (outputs[1]),
      .ready (outputs[0])
  );

endmodule
