`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

  localparam realtime PERIOD = 62.5;  // 16 MHz

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n;
  logic rx_en;
  logic hl_req;
  logic hl;
  logic en;
  logic ready;

  lna_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .rx_en(rx_en),
      .hl_req(hl_req),
      .hl(hl),
      .en(en),
      .ready(ready)
  );

  // CLOCK
  // Rising edges fall at 31.25 ns past each sample time, and the clock can be stopped low.
  initial begin
    #(PERIOD / 2);
    forever begin
      if (running) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // SAMPLING
  // Every output net is tested on its own: $isunknown on a concatenation of nets reported X
  // in Icarus 13 where every net was 0.
  int samples = 0;
  int unknown_outputs = 0;
  int hl_seen_high = 0;
  int en_seen_high = 0;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  initial begin
    #1;
    forever begin
      samples++;
      if (unknown(hl) || unknown(en) || unknown(ready)) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output at %.1f ns: hl %b en %b ready %b", $realtime, hl, en, ready);
      end
      if (hl === 1'b1) hl_seen_high++;
      if (en === 1'b1) en_seen_high++;
      #(PERIOD);
    end
  end

  // SEQUENCE
  initial begin
    rst_n <= 1'b0;  // nonblocking, so the DUT's processes already wait for its edge
    hl_req = 1'bx;
    rx_en = 1'bx;

    // reset with no clock, the inputs undriven and then high
    #(20 * PERIOD);
    hl_req = 1'b1;
    rx_en = 1'b1;
    #(20 * PERIOD);

    // reset with the clock running
    running = 1'b1;
    #(20 * PERIOD);

    // release in the low phase, and run into HL
    rst_n = 1'b1;
    #(120 * PERIOD);
    if (hl !== 1'b1) $display("hl did not reach HL before the second reset");

    // reset in the middle of HL, between edges, then the clock stopped and restarted
    #17 rst_n = 1'b0;
    #(10 * PERIOD);
    running = 1'b0;
    #(10 * PERIOD);
    running = 1'b1;
    #(10 * PERIOD);
    rst_n = 1'b1;
    #(120 * PERIOD);

    // HL left, then reset once more with the request low
    hl_req = 1'b0;
    #(40 * PERIOD);
    rst_n = 1'b0;
    #(10 * PERIOD);
    rst_n = 1'b1;
    #(80 * PERIOD);

    // rx_en undriven in reset, low through the release, then high into HL
    rst_n = 1'b0;
    rx_en = 1'bx;
    hl_req = 1'b1;
    #(10 * PERIOD);
    rx_en = 1'b0;
    #(5 * PERIOD);
    rst_n = 1'b1;
    #(40 * PERIOD);
    rx_en = 1'b1;
    #(80 * PERIOD);
    if (hl !== 1'b1) $display("hl did not reach HL after the last wake");

    $display("reset samples %0d, of which %0d in HL and %0d with en high", samples, hl_seen_high, en_seen_high);
    if (hl_seen_high == 0) $display("the sequence never reached HL");
    if (en_seen_high == 0) $display("the sequence never raised en");
    $display("unknown_outputs = %0d", unknown_outputs);
    if (hl_seen_high > 0 && en_seen_high > 0) $display("lna_ctrl_reset_tb: end");
    $finish;
  end

endmodule
