// Mode control of the ilmatch LNA: drives hl from the radio's high-linearity request.
`timescale 1ns / 1ps

module lna_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic hl_req,
    output logic hl,
    output logic ready
);

  localparam int HOLD_CYCLES = 64;    // bias start-up
  localparam int EXIT_CYCLES = 16;    // request low before HL is left
  localparam int DWELL_CYCLES = 8;    // least time in HG
  localparam int SETTLE_CYCLES = 12;  // gain settling after a change

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REQUEST SYNCHRONISER
  logic [1:0] request_sync;
  logic request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) request_sync <= '0;
    else request_sync <= {request_sync[0], hl_req};

  assign request = request_sync[1];

  // START-UP HOLD
  logic [6:0] hold;
  logic hold_done;

  assign hold_done = hold == 7'(HOLD_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) hold <= '0;
    else if (!hold_done) hold <= hold + 7'd1;

  // MODE
  logic [3:0] low_count;  // consecutive low requests in HL
  logic [3:0] since;      // cycles since hl changed, saturating
  logic enter, leave;

  assign enter = !hl && hold_done && request && since >= 4'(DWELL_CYCLES - 1);
  assign leave = hl && !request && low_count == 4'(EXIT_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hl <= 1'b0;
      ready <= 1'b0;
      low_count <= '0;
      since <= '0;
    end else begin
      if (enter) hl <= 1'b1;
      else if (leave) hl <= 1'b0;

      if (hl && !request && !leave) low_count <= low_count + 4'd1;
      else low_count <= '0;

      if (enter || leave) since <= '0;
      else if (since != '1) since <= since + 4'd1;

      // ready rises exactly SETTLE_CYCLES after a change, and falls with it
      ready <= hold_done && !(enter || leave) && since >= 4'(SETTLE_CYCLES - 1);
    end

endmodule
