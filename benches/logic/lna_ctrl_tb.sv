`timescale 1ns / 1ps

module lna_ctrl_tb;

  localparam realtime PERIOD = 62.5;   // 16 MHz
  localparam real HG_GAIN = 18.43;     // dB, extracted core at tt
  localparam real HL_GAIN = 12.46;
  localparam real SETTLED = 0.5;       // dB
  localparam real TAU = 201.2148;      // ns, 0.5 us / ln(12)
  localparam int RANDOM_CYCLES = 24000;
  localparam int REPORTED = 20;        // failures printed in full

  // Rules of the control block, in cycles
  localparam longint HOLD = 64;
  localparam longint EXIT_LOW = 16;
  localparam longint LEAST_HG = 8;
  localparam longint SETTLE = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic hl_req;
  logic hl;
  logic ready;

  lna_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .hl_req(hl_req),
      .hl(hl),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // AMPLIFIER GAIN
  real gain_from = HG_GAIN;  // gain when hl last changed
  real gain_to = HG_GAIN;
  realtime gain_moved_at = 0.0;

  function automatic real mode_gain(input logic mode);
    return mode === 1'b1 ? HL_GAIN : HG_GAIN;
  endfunction

  function automatic real gain_now();
    return gain_to + (gain_from - gain_to) * $exp(-($realtime - gain_moved_at) / TAU);
  endfunction

  always @(hl)
    if (mode_gain(hl) != gain_to) begin
      gain_from = gain_now();
      gain_to = mode_gain(hl);
      gain_moved_at = $realtime;
    end

  // REFERENCE MODEL
  // Events are kept as the number of the rising edge at which they happened. A cycle takes
  // the number of the edge that starts it.
  localparam longint NEVER = -1;

  longint edge_number = 0;
  longint first_high = NEVER;     // first edge that saw rst_n high since the last reset
  longint last_change = NEVER;    // edge at which hl last changed
  longint last_request = NEVER;   // last cycle in which the synchronised request was high
  logic   sampled[4];             // hl_req at the last four edges
  logic   expect_hl = 1'b0;
  logic   expect_ready = 1'b0;

  // events that the sequences must reach
  int     entries = 0;
  int     exits = 0;
  int     held_by_dwell = 0;      // cycles with the request seen in HG while the dwell ran
  int     short_lows = 0;         // low runs of 15 cycles in HL that kept HL
  int     resets_in_hl = 0;
  int     low_run = 0;

  always @(negedge rst_n) begin
    if (expect_hl) resets_in_hl++;
    first_high = NEVER;
    last_change = NEVER;
    last_request = NEVER;
    expect_hl = 1'b0;
    expect_ready = 1'b0;
  end

  always @(posedge clk) begin
    longint released;
    logic seen, next_hl, hold_over;

    edge_number++;
    sampled[edge_number % 4] = hl_req;

    if (rst_n) begin
      if (first_high == NEVER) first_high = edge_number;
      released = first_high + 1;

      // The mode logic acts in cycle N-1 on hl_req as sampled at edge N-2, once the
      // synchroniser has left reset.
      seen = edge_number - 2 > released && sampled[(edge_number - 2) % 4] === 1'b1;
      if (seen) last_request = edge_number - 1;
      hold_over = edge_number >= released + HOLD;

      next_hl = expect_hl;
      if (expect_hl) begin
        if (edge_number - last_request > EXIT_LOW) next_hl = 1'b0;
      end else if (hold_over && seen) begin
        if (last_change == NEVER || edge_number - last_change >= LEAST_HG) next_hl = 1'b1;
        else held_by_dwell++;
      end

      if (expect_hl && !seen) low_run++;
      else begin
        if (expect_hl && low_run == EXIT_LOW - 1) short_lows++;
        low_run = 0;
      end

      if (next_hl != expect_hl) begin
        last_change = edge_number;
        if (next_hl) entries++;
        else exits++;
      end
      expect_hl = next_hl;
      expect_ready = hold_over && (last_change == NEVER || edge_number - last_change >= SETTLE);
    end
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %.1f ns (edge %0d): %s", $realtime, edge_number, what);
  endtask

  task automatic check_outputs();
    real error;

    checks += 2;
    if (hl !== expect_hl) fail($sformatf("hl is %b, expected %b", hl, expect_hl));
    if (ready !== expect_ready) fail($sformatf("ready is %b, expected %b", ready, expect_ready));

    if (ready === 1'b1) begin
      checks++;
      error = gain_now() - mode_gain(hl);
      if (error > SETTLED || error < -SETTLED)
        fail($sformatf("ready while the gain is %.2f dB from its mode's", error));
    end
  endtask

  task automatic expect_event(input string what, input int count);
    checks++;
    if (count == 0) fail({"the sequences never reached: ", what});
  endtask

  // STIMULUS
  // Inputs change in the low phase of the clock, at least 6 ns from a rising edge, so the
  // synchronisers' latency is exactly two edges and the reference can predict it.
  task automatic cycle(input logic request);
    @(negedge clk);
    check_outputs();
    hl_req = request;
  endtask

  task automatic hold_request(input logic request, input int count);
    repeat (count) cycle(request);
  endtask

  task automatic assert_reset(input realtime offset);
    @(negedge clk);
    check_outputs();
    #(offset) rst_n = 1'b0;
    #1;
    checks += 2;
    if (hl !== 1'b0) fail("hl not cleared at once by rst_n");
    if (ready !== 1'b0) fail("ready not cleared at once by rst_n");
  endtask

  task automatic release_reset();
    @(negedge clk);
    check_outputs();
    rst_n = 1'b1;
  endtask

  // TIMING
  // Latencies are taken from the outputs in the directed cases, in cycles.
  realtime hl_rose_at, hl_fell_at, ready_rose_at;

  always @(posedge hl) hl_rose_at = $realtime;
  always @(negedge hl) hl_fell_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;

  task automatic report(input string what, input realtime from, input realtime to);
    $display("timing: %s %.1f cycles (%.4f us)", what, (to - from) / PERIOD, (to - from) / 1000.0);
  endtask

  // SEQUENCES
  integer seed = 20461;
  int run_left = 0;
  realtime released_at, request_at;

  function automatic int draw(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  function automatic int run_length();
    int kind;
    kind = draw(10);
    if (kind < 4) return 1 + draw(4);
    if (kind < 7) return 14 + draw(5);
    if (kind < 9) return 5 + draw(9);
    return 19 + draw(60);
  endfunction

  initial begin
    hl_req = 1'b1;
    rst_n <= 1'b0;  // nonblocking, so the DUT's processes already wait for its edge

    // request high through reset and the hold
    hold_request(1'b1, 10);
    release_reset();
    released_at = $realtime;
    hold_request(1'b1, 100);
    report("rst_n release to hl rise, request high:", released_at, hl_rose_at);
    report("hl rise to ready rise:", hl_rose_at, ready_rose_at);

    // request low through the hold
    assert_reset(10.0);
    hold_request(1'b0, 6);
    release_reset();
    released_at = $realtime;
    hold_request(1'b0, 100);
    report("rst_n release to ready rise, request low:", released_at, ready_rose_at);

    // synchroniser, exit and dwell
    cycle(1'b1);
    request_at = $realtime;
    hold_request(1'b1, 29);
    report("hl_req rise to hl rise:", request_at, hl_rose_at);
    cycle(1'b0);
    request_at = $realtime;
    hold_request(1'b0, 29);
    report("hl_req fall to hl fall:", request_at, hl_fell_at);
    hold_request(1'b1, 1);
    hold_request(1'b0, 16);
    hold_request(1'b1, 30);
    report("least time in HG:", hl_fell_at, hl_rose_at);
    hold_request(1'b0, 40);

    // toggling every cycle
    repeat (150) begin
      cycle(1'b1);
      cycle(1'b0);
    end
    hold_request(1'b0, 40);

    // toggling every 17 cycles
    repeat (20) begin
      hold_request(1'b1, 17);
      hold_request(1'b0, 17);
    end
    hold_request(1'b0, 40);

    // one-cycle pulses, spaced beyond and within the exit and the dwell
    for (int gap = 3; gap <= 30; gap++) begin
      cycle(1'b1);
      hold_request(1'b0, gap);
    end
    hold_request(1'b0, 40);

    // pulses between edges, which the synchroniser never samples
    repeat (10) begin
      @(negedge clk);
      check_outputs();
      #10 hl_req = 1'b1;
      #12 hl_req = 1'b0;
    end
    hold_request(1'b0, 30);

    // reset in HL with the request high
    hold_request(1'b1, 30);
    assert_reset(17.0);
    hold_request(1'b1, 5);
    release_reset();
    hold_request(1'b1, 100);
    hold_request(1'b0, 40);

    // random requests and resets
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      if (rst_n && draw(2500) == 0) begin
        assert_reset(realtime'(draw(25)));
        hold_request(hl_req, 1 + draw(6));
        release_reset();
      end else begin
        if (run_left == 0) begin
          run_left = run_length();
          hl_req = ~hl_req;
        end
        run_left--;
        cycle(hl_req);
      end
    end
    cycle(hl_req);

    expect_event("an entry to HL", entries);
    expect_event("an exit from HL", exits);
    expect_event("a request held back by the dwell", held_by_dwell);
    expect_event("a low run of 15 cycles that kept HL", short_lows);
    expect_event("a reset in HL", resets_in_hl);

    $display("events: %0d entries, %0d exits, %0d cycles held by the dwell, %0d short lows, %0d resets in HL",
             entries, exits, held_by_dwell, short_lows, resets_in_hl);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("lna_ctrl_tb: end");
    $finish;
  end

endmodule
