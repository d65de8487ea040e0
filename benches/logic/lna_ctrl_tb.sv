`timescale 1ns / 1ps

module lna_ctrl_tb;

  localparam realtime PERIOD = 62.5;   // 16 MHz
  localparam real HG_GAIN = 18.43;     // dB, extracted core at tt
  localparam real HL_GAIN = 12.46;
  localparam real OFF_GAIN = -20.0;    // nominal, bias off
  localparam real SETTLED = 0.5;       // dB
  localparam real TAU = 201.2148;      // ns, 0.5 us / ln(12)
  localparam real WAKE_TAU = 460.6177; // ns, 2 us / ln((HG_GAIN - OFF_GAIN) / SETTLED)
  localparam int RANDOM_CYCLES = 24000;
  localparam int REPORTED = 20;        // failures printed in full

  // Rules of the control block, in cycles
  localparam longint HOLD = 64;
  localparam longint WAKE = 32;
  localparam longint EXIT_LOW = 16;
  localparam longint LEAST_HG = 8;
  localparam longint SETTLE = 12;

  logic clk = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  // AMPLIFIER GAIN
  // The wake is modelled at its budget: from the off level the gain is exactly 0.5 dB short
  // of its mode's 2 us after en rises, so a ready raised a cycle early fails the gain check.
  real gain_from = OFF_GAIN;  // gain when the target last changed
  real gain_to = OFF_GAIN;
  real gain_tau = TAU;
  realtime gain_moved_at = 0.0;

  function automatic real target_gain(input logic enabled, input logic mode);
    if (enabled !== 1'b1) return OFF_GAIN;
    return mode === 1'b1 ? HL_GAIN : HG_GAIN;
  endfunction

  function automatic real gain_now();
    return gain_to + (gain_from - gain_to) * $exp(-($realtime - gain_moved_at) / gain_tau);
  endfunction

  always @(hl or en)
    if (target_gain(en, hl) != gain_to) begin
      gain_from = gain_now();
      gain_tau = gain_to == OFF_GAIN ? WAKE_TAU : TAU;
      gain_to = target_gain(en, hl);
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
  longint en_rose = NEVER;        // edge at which en last rose
  logic   sampled[4];             // hl_req at the last four edges
  logic   sampled_enable[4];      // rx_en at the last four edges
  logic   expect_hl = 1'b0;
  logic   expect_en = 1'b0;
  logic   expect_ready = 1'b0;

  // events that the sequences must reach
  int     entries = 0;
  int     exits = 0;
  int     held_by_dwell = 0;      // cycles with the request seen in HG while the dwell ran
  int     short_lows = 0;         // low runs of 15 cycles in HL that kept HL
  int     resets_in_hl = 0;
  int     low_run = 0;
  int     offs_in_hl = 0;         // en falling with hl high
  int     offs_in_exit = 0;       // en falling while the exit count ran
  int     offs_in_wake = 0;       // en falling before the wake hold ended
  int     entries_at_wake = 0;    // hl rising exactly WAKE cycles after en
  int     entries_at_hold = 0;    // hl rising exactly HOLD cycles after reset release

  always @(negedge rst_n) begin
    if (expect_hl) resets_in_hl++;
    first_high = NEVER;
    last_change = NEVER;
    last_request = NEVER;
    en_rose = NEVER;
    expect_hl = 1'b0;
    expect_en = 1'b0;
    expect_ready = 1'b0;
  end

  always @(posedge clk) begin
    longint released;
    logic seen, next_hl, next_en, hold_over, wake_over;

    edge_number++;
    sampled[edge_number % 4] = hl_req;
    sampled_enable[edge_number % 4] = rx_en;

    if (rst_n) begin
      if (first_high == NEVER) first_high = edge_number;
      released = first_high + 1;

      // The mode logic acts in cycle N-1 on hl_req as sampled at edge N-2, once the
      // synchroniser has left reset. en follows rx_en as sampled one edge earlier.
      seen = edge_number - 2 > released && sampled[(edge_number - 2) % 4] === 1'b1;
      next_en = edge_number - 1 > released && sampled_enable[(edge_number - 1) % 4] === 1'b1;
      if (seen) last_request = edge_number - 1;
      if (next_en && !expect_en) en_rose = edge_number;
      if (!next_en && expect_en && edge_number < en_rose + WAKE) offs_in_wake++;
      hold_over = edge_number >= released + HOLD;
      wake_over = next_en && edge_number >= en_rose + WAKE;

      next_hl = expect_hl;
      if (!next_en) begin
        next_hl = 1'b0;
        if (expect_hl) offs_in_hl++;
        if (expect_hl && low_run > 0) offs_in_exit++;
      end else if (expect_hl) begin
        if (edge_number - last_request > EXIT_LOW) next_hl = 1'b0;
      end else if (hold_over && wake_over && seen) begin
        if (last_change == NEVER || edge_number - last_change >= LEAST_HG) next_hl = 1'b1;
        else held_by_dwell++;
      end

      if (expect_hl && next_en && !seen) low_run++;
      else begin
        if (expect_hl && low_run == EXIT_LOW - 1) short_lows++;
        low_run = 0;
      end

      if (next_hl != expect_hl) begin
        last_change = edge_number;
        if (next_hl) begin
          entries++;
          if (edge_number == en_rose + WAKE) entries_at_wake++;
          if (edge_number == released + HOLD) entries_at_hold++;
        end else if (next_en) exits++;
      end
      expect_hl = next_hl;
      expect_en = next_en;
      expect_ready = hold_over && wake_over &&
                     (last_change == NEVER || edge_number - last_change >= SETTLE);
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

    checks += 3;
    if (en !== expect_en) fail($sformatf("en is %b, expected %b", en, expect_en));
    if (hl !== expect_hl) fail($sformatf("hl is %b, expected %b", hl, expect_hl));
    if (ready !== expect_ready) fail($sformatf("ready is %b, expected %b", ready, expect_ready));

    if (ready === 1'b1) begin
      checks++;
      error = gain_now() - target_gain(en, hl);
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

  task automatic set_enable(input logic enable);
    @(negedge clk);
    check_outputs();
    rx_en = enable;
  endtask

  task automatic assert_reset(input realtime offset);
    @(negedge clk);
    check_outputs();
    #(offset) rst_n = 1'b0;
    #1;
    checks += 3;
    if (en !== 1'b0) fail("en not cleared at once by rst_n");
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
  realtime hl_rose_at, hl_fell_at, ready_rose_at, en_rose_at, en_fell_at;

  always @(posedge hl) hl_rose_at = $realtime;
  always @(negedge hl) hl_fell_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;
  always @(posedge en) en_rose_at = $realtime;
  always @(negedge en) en_fell_at = $realtime;

  task automatic report(input string what, input realtime from, input realtime to);
    $display("timing: %s %.1f cycles (%.4f us)", what, (to - from) / PERIOD, (to - from) / 1000.0);
  endtask

  task automatic check_latency(input string what, input realtime from, input realtime to,
                               input int cycles);
    checks++;
    if (to - from != cycles * PERIOD)
      fail($sformatf("%s took %.1f cycles, expected %0d", what, (to - from) / PERIOD, cycles));
  endtask

  // SEQUENCES
  integer seed = 20461;
  int run_left = 0;
  int enable_left = 0;
  realtime released_at, request_at, enable_at;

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

  // rx_en stays high for hundreds of cycles and drops for a few to a hundred
  function automatic int enable_length(input logic enable);
    int kind;
    kind = draw(4);
    if (!enable) return kind == 0 ? 1 + draw(12) : 13 + draw(90);
    return kind == 0 ? 20 + draw(40) : 100 + draw(1400);
  endfunction

  initial begin
    hl_req = 1'b1;
    rx_en = 1'b1;
    rst_n <= 1'b0;  // nonblocking, so the DUT's processes already wait for its edge

    // rx_en and the request high through reset and the hold
    hold_request(1'b1, 10);
    release_reset();
    released_at = $realtime;
    hold_request(1'b1, 100);
    report("rst_n release to en rise:", released_at, en_rose_at);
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

    // reset while on and in HL, with the request high
    hold_request(1'b1, 30);
    assert_reset(17.0);
    hold_request(1'b1, 5);
    release_reset();
    hold_request(1'b1, 100);
    hold_request(1'b0, 40);

    // wake with the request high and low: hl and ready may rise exactly WAKE cycles after en
    hold_request(1'b1, 10);
    set_enable(1'b0);
    hold_request(1'b1, 20);
    set_enable(1'b1);
    enable_at = $realtime;
    hold_request(1'b1, 50);
    report("rx_en rise to en rise:", enable_at, en_rose_at);
    report("en rise to hl rise, request high:", en_rose_at, hl_rose_at);
    check_latency("en rise to hl rise", en_rose_at, hl_rose_at, WAKE);
    report("hl rise to ready rise after a wake:", hl_rose_at, ready_rose_at);
    set_enable(1'b0);
    hold_request(1'b0, 20);
    set_enable(1'b1);
    hold_request(1'b0, 50);
    report("en rise to ready rise, request low:", en_rose_at, ready_rose_at);
    check_latency("en rise to ready rise", en_rose_at, ready_rose_at, WAKE);

    // power-down in HL, settled and during the exit count
    hold_request(1'b1, 20);
    set_enable(1'b0);
    hold_request(1'b1, 5);
    report("en fall to hl fall:", en_fell_at, hl_fell_at);
    check_latency("en fall to hl fall", en_fell_at, hl_fell_at, 0);
    set_enable(1'b1);
    hold_request(1'b1, 50);
    hold_request(1'b0, 9);
    set_enable(1'b0);
    hold_request(1'b0, 5);
    check_latency("en fall to hl fall in the exit count", en_fell_at, hl_fell_at, 0);
    set_enable(1'b1);
    hold_request(1'b0, 50);

    // power-down during the wake hold, at several points of it
    for (int on = 1; on <= 33; on += 4) begin
      set_enable(1'b0);
      hold_request(1'b1, 4);
      set_enable(1'b1);
      hold_request(1'b1, on);
    end
    hold_request(1'b1, 50);

    // off pulses of 1 to 11 cycles from HL
    for (int off = 1; off <= 11; off++) begin
      set_enable(1'b0);
      hold_request(1'b1, off - 1);
      set_enable(1'b1);
      hold_request(1'b1, 45);
      check_latency($sformatf("en rise to hl rise after %0d cycles off", off), en_rose_at, hl_rose_at, WAKE);
    end

    // rx_en falling while the request toggles every cycle
    for (int phase = 0; phase < 4; phase++) begin
      repeat (20 + phase) begin
        cycle(1'b1);
        cycle(1'b0);
      end
      set_enable(1'b0);
      repeat (10) begin
        cycle(1'b1);
        cycle(1'b0);
      end
      set_enable(1'b1);
      repeat (30) begin
        cycle(1'b1);
        cycle(1'b0);
      end
    end
    hold_request(1'b0, 40);

    // rx_en low through the reset release, raised before and after the reset hold would end
    for (int late = 0; late < 2; late++) begin
      assert_reset(5.0);
      rx_en = 1'b0;
      hold_request(1'b1, 5);
      release_reset();
      released_at = $realtime;
      hold_request(1'b1, late ? 90 : 20);
      set_enable(1'b1);
      hold_request(1'b1, 80);
      report(late ? "en rise to hl rise, en late after reset:" : "rst_n release to hl rise, en early after reset:",
             late ? en_rose_at : released_at, hl_rose_at);
      if (late) check_latency("en rise to hl rise after reset", en_rose_at, hl_rose_at, WAKE);
    end
    hold_request(1'b0, 40);

    // random requests, enables and resets
    enable_left = enable_length(1'b1);
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      if (rst_n && draw(2500) == 0) begin
        assert_reset(realtime'(draw(25)));
        hold_request(hl_req, 1 + draw(6));
        release_reset();
      end else begin
        if (enable_left == 0) begin
          rx_en = ~rx_en;
          enable_left = enable_length(rx_en);
        end
        enable_left--;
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
    expect_event("a power-down in HL", offs_in_hl);
    expect_event("a power-down in the exit count", offs_in_exit);
    expect_event("a power-down in the wake hold", offs_in_wake);
    expect_event("an entry exactly at the end of the wake hold", entries_at_wake);
    expect_event("an entry exactly at the end of the reset hold", entries_at_hold);

    $display("events: %0d entries, %0d exits, %0d cycles held by the dwell, %0d short lows, %0d resets in HL",
             entries, exits, held_by_dwell, short_lows, resets_in_hl);
    $display("events: %0d power-downs in HL, %0d in the exit count, %0d in the wake hold, %0d entries at the wake's end, %0d at the hold's end",
             offs_in_hl, offs_in_exit, offs_in_wake, entries_at_wake, entries_at_hold);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("lna_ctrl_tb: end");
    $finish;
  end

endmodule
