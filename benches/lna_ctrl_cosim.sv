// lna_ctrl with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  logic [3:0] inputs,   // clk, rst_n, rx_en, hl_req
    output logic [2:0] outputs   // hl, en, ready
);

  lna_ctrl control (
      .clk   (inputs[3]),
      .rst_n (inputs[2]),
      .rx_en (inputs[1]),
      .hl_req(inputs[0]),
      .hl    (outputs[2]),
      .en    (outputs[1]),
      .ready (outputs[0])
  );

endmodule
