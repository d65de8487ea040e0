// Mode and power control of the ilmatch LNA: drives en and hl from the radio's requests.
`timescale 1ns / 1ps

module lna_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic rx_en,
    input  logic hl_req,
    output logic hl,
    output logic en,
    output logic ready
);

  localparam int HOLD_CYCLES = 64;    // bias start-up after reset
  localparam int WAKE_CYCLES = 32;    // bias wake after en rises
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

  // INPUT SYNCHRONISERS
  logic [1:0] request_sync;
  logic [1:0] enable_sync;
  logic request;
  logic stay_on;  // en at the next edge

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request_sync <= '0;
      enable_sync <= '0;
    end else begin
      request_sync <= {request_sync[0], hl_req};
      enable_sync <= {enable_sync[0], rx_en};
    end

  assign request = request_sync[1];
  assign en = enable_sync[1];
  assign stay_on = enable_sync[0];

  // START-UP HOLD
  logic [6:0] hold;
  logic hold_done;

  assign hold_done = hold == 7'(HOLD_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) hold <= '0;
    else if (!hold_done) hold <= hold + 7'd1;

  // WAKE HOLD
  logic [4:0] wake;
  logic awake;

  assign awake = en && wake == 5'(WAKE_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) wake <= '0;
    else if (!en) wake <= '0;
    else if (!awake) wake <= wake + 5'd1;

  // MODE
  logic [3:0] low_count;  // consecutive low requests in HL
  logic [3:0] since;      // cycles since hl changed, saturating
  logic enter, leave;

  assign enter = !hl && hold_done && awake && request && since >= 4'(DWELL_CYCLES - 1);
  assign leave = hl && !request && low_count == 4'(EXIT_CYCLES - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hl <= 1'b0;
      ready <= 1'b0;
      low_count <= '0;
      since <= '0;
    end else begin
      // A fall of the synchronised rx_en clears hl and ready at the edge that clears en,
      // ahead of the exit count and the dwell.
      if (!stay_on) hl <= 1'b0;
      else if (enter) hl <= 1'b1;
      else if (leave) hl <= 1'b0;

      if (hl && !request && !leave) low_count <= low_count + 4'd1;
      else low_count <= '0;

      if (enter || leave) since <= '0;
      else if (since != '1) since <= since + 4'd1;

      // ready rises exactly SETTLE_CYCLES after a change, and falls with it
      ready <= stay_on && hold_done && awake && !(enter || leave) && since >= 4'(SETTLE_CYCLES - 1);
    end

endmodule
