`timescale 1ns/1ps

module gon_mod_tb #(
  parameter int SLOT_CLOCKS = 2,
  parameter int SETTLE_CLOCKS = 200
);

  localparam int SYMBOL_CLOCKS = 2 * SLOT_CLOCKS;
  localparam real CLOCK_NS = 5.0;
  localparam real WAKE_MIN_NS = 0.7;
  localparam real WAKE_MAX_NS = 1.3;
  localparam int RANDOM_BITS = 4000;
  localparam int CLOSEST_PAIRS = 64;
  localparam int WATCHDOG_CLOCKS = 100000;
  localparam int NEVER = -1000;
  localparam real PULSE_CLEAR_NS = 2.0;
  localparam real EDGE_CLEAR_NS = 0.2;
  localparam int SHORT_SETTLE_CLOCKS = 5;
  localparam real SHORT_CLOCK_NS = 13.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic mode = 1'b0;
  logic bit_in = 1'b0;
  logic bit_valid = 1'b0;
  logic band_in = 1'b0;
  logic bit_ready;
  logic ck_pulse;
  logic band_sel;
  logic pulse;
  int   macro_pulses;
  int   macro_errors;

  gon_mod #(.SLOT_CLOCKS(SLOT_CLOCKS), .SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .mode(mode),
    .bit_in(bit_in),
    .bit_valid(bit_valid),
    .band_in(band_in),
    .bit_ready(bit_ready),
    .ck_pulse(ck_pulse),
    .band_sel(band_sel)
  );

  gon_macro #(.SETTLE_NS(SETTLE_CLOCKS * CLOCK_NS)) macro (
    .ck(ck_pulse),
    .band(band_sel),
    .pulse(pulse),
    .pulse_count(macro_pulses),
    .error_count(macro_errors)
  );

  always #(CLOCK_NS / 2) clk = !clk;

  // xorshift32 with a fixed seed
  logic [31:0] random_state = 32'h1d2c_3b4a;

  function automatic int below(input int limit);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return int'(random_state % limit);
  endfunction

  // scoreboard state
  int      failures = 0;
  int      edge_index = 0;
  realtime edge_time = 0.0;
  int      last_accept = NEVER;
  int      last_slot = NEVER;
  int      expected[$];
  bit      expect_high = 1'b0;
  logic    band_expected = 1'b0;
  logic    frame_band = 1'b0;
  logic    last_mode = 1'bx;
  bit      in_reset = 1'b1;
  int      release_edge = 0;
  int      band_edge = NEVER;
  bit      band_counted = 1'b1;
  realtime pulse_rise = -1.0e6;

  int ook_symbols = 0;
  int ook_ones = 0;
  int ppm_symbols = 0;
  int ppm_ones = 0;
  int mode_changes = 0;
  int frames = 0;
  int closest = 0;
  int gaps = 0;
  int resets_in_symbol = 0;
  int resets_off_edge = 0;
  int resets_in_pulse = 0;
  int resets_moved = 0;
  int releases_in_clock = 0;
  int pulses_seen = 0;
  int band_changes = 0;
  int band_restarts = 0;
  int ook_after_band = 0;
  int ppm_after_band = 0;
  int resets_unsettled = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("mismatch at clk edge %0d (%0.3f ns): %s", edge_index, $realtime, what);
  endtask

  function automatic bit pulse_due(input int at);
    foreach (expected[i])
      if (expected[i] == at)
        return 1'b1;
    return 1'b0;
  endfunction

  always @(posedge clk) begin : scoreboard
    bit   ready_model;
    bit   busy_model;
    bit   accept;
    int   slot;

    edge_index++;
    edge_time = $realtime;

    // levels held over the clock that ends here
    if (ck_pulse !== expect_high)
      fail($sformatf("ck_pulse %b, expected %b", ck_pulse, expect_high));
    if (band_sel !== band_expected)
      fail($sformatf("band_sel %b, expected %b", band_sel, band_expected));
    while (expected.size() > 0 && expected[0] < edge_index) begin
      fail($sformatf("no pulse for clk edge %0d", expected[0]));
      void'(expected.pop_front());
    end

    ready_model = !in_reset && edge_index - release_edge > SLOT_CLOCKS &&
                  edge_index - band_edge > SETTLE_CLOCKS &&
                  edge_index - last_accept >= SYMBOL_CLOCKS;
    busy_model = edge_index - last_accept <= SYMBOL_CLOCKS;
    if (bit_ready !== ready_model)
      fail($sformatf("bit_ready %b, expected %b", bit_ready, ready_model));
    if (busy_model && band_sel !== frame_band)
      fail($sformatf("band_sel moved to %b inside a frame", band_sel));

    if (!rst_n) begin
      band_expected = 1'b0;
      expect_high = 1'b0;
    end else begin
      accept = bit_valid && ready_model;
      if (accept) begin
        if (!busy_model) begin
          frame_band = band_sel;
          frames++;
        end
        if (!band_counted) begin
          if (mode)
            ppm_after_band++;
          else
            ook_after_band++;
          band_counted = 1'b1;
        end
        if (last_mode !== 1'bx && mode !== last_mode)
          mode_changes++;
        last_mode = mode;
        if (mode) begin
          ppm_symbols++;
          ppm_ones += bit_in;
        end else begin
          ook_symbols++;
          ook_ones += bit_in;
        end
        last_accept = edge_index;
        if (mode || bit_in) begin
          slot = mode && bit_in ? edge_index + SLOT_CLOCKS : edge_index;
          if (slot - last_slot == SLOT_CLOCKS)
            closest++;
          last_slot = slot;
          expected.push_back(slot);
        end
      end
      if (!busy_model && !bit_valid && band_in !== band_expected) begin
        if (edge_index - band_edge <= SETTLE_CLOCKS)
          band_restarts++;
        band_expected = band_in;
        band_edge = edge_index;
        band_changes++;
        band_counted = 1'b0;
      end
      expect_high = pulse_due(edge_index);
    end

    if (edge_index > WATCHDOG_CLOCKS)
      $fatal(1, "gon_mod_tb: stimulus still running after %0d clocks", WATCHDOG_CLOCKS);
  end

  // a reset cancels the slots still to come, but a pulse that has started is kept
  always @(negedge rst_n) begin : reset_scoreboard
    int kept[$];
    foreach (expected[i])
      if (expected[i] <= edge_index)
        kept.push_back(expected[i]);
    expected = kept;
    in_reset = 1'b1;
    last_accept = NEVER;
    last_slot = NEVER;
    expect_high = 1'b0;
    band_expected = 1'b0;
    frame_band = 1'b0;
    band_edge = NEVER;
  end

  // the hold-off counts the clock edges after this one
  always @(posedge rst_n) begin : release_scoreboard
    in_reset = 1'b0;
    release_edge = edge_index;
  end

  always @(posedge ck_pulse)
    pulse_rise = $realtime;

  always @(posedge pulse) begin : pulse_monitor
    realtime delay;

    pulses_seen++;
    delay = $realtime - edge_time;
    if (delay < WAKE_MIN_NS || delay > WAKE_MAX_NS)
      fail($sformatf("macro pulse %0.3f ns after clk", delay));
    else if (expected.size() > 0 && expected[0] == edge_index)
      void'(expected.pop_front());
    else
      fail("macro pulse in no expected slot");
  end

  // a second gon_mod with a short settling count on a slower clock of its own, so that a hold
  // fixed at 200 clocks or kept in time instead of edges would show
  logic short_clk = 1'b0;
  logic short_rst_n = 1'b0;
  logic short_band_in = 1'b0;
  logic short_ready;
  logic short_ck;
  logic short_band;
  int   short_trials = 0;
  bit   short_done = 1'b0;

  gon_mod #(.SLOT_CLOCKS(SLOT_CLOCKS), .SETTLE_CLOCKS(SHORT_SETTLE_CLOCKS)) short_dut (
    .clk(short_clk),
    .rst_n(short_rst_n),
    .mode(1'b0),
    .bit_in(1'b0),
    .bit_valid(1'b0),
    .band_in(short_band_in),
    .bit_ready(short_ready),
    .ck_pulse(short_ck),
    .band_sel(short_band)
  );

  always #(SHORT_CLOCK_NS / 2) short_clk = !short_clk;

  // band_in moves one or more times, spacing edges apart, and the edges with bit_ready low after
  // the last move are counted
  task automatic short_settle(input int moves, input int spacing);
    int low;

    for (int move = 0; move < moves; move++) begin
      if (move > 0)
        repeat (spacing) @(negedge short_clk);
      @(negedge short_clk);
      short_band_in = !short_band_in;
    end

    @(posedge short_clk);
    if (short_band === short_band_in)
      fail("short settling count: band_sel moved before its edge");
    @(posedge short_clk);
    if (short_band !== short_band_in)
      fail("short settling count: band_sel did not follow band_in");
    low = 0;
    while (short_ready !== 1'b1 && low <= 2 * SHORT_SETTLE_CLOCKS) begin
      low++;
      @(posedge short_clk);
    end
    if (low != SHORT_SETTLE_CLOCKS)
      fail($sformatf("short settling count: bit_ready low for %0d edges, expected %0d", low, SHORT_SETTLE_CLOCKS));
    short_trials++;
  endtask

  initial begin : short_stimulus
    repeat (3) @(negedge short_clk);
    short_rst_n = 1'b1;
    repeat (SLOT_CLOCKS + 2) @(negedge short_clk);
    if (short_ready !== 1'b1)
      fail("short settling count: bit_ready low after the reset hold-off");
    short_settle(1, 0);
    short_settle(1, 0);
    short_settle(2, 0);
    short_settle(2, SHORT_SETTLE_CLOCKS - 2);
    short_settle(3, 1);
    short_done = 1'b1;
  end

  // stimulus, driven on falling edges
  task automatic send(input logic ppm, input logic data);
    int waited;

    @(negedge clk);
    mode = ppm;
    bit_in = data;
    bit_valid = 1'b1;
    if (below(8) == 0)
      band_in = 1'(below(2));
    waited = 0;
    do begin
      @(posedge clk);
      waited++;
    end while (bit_ready !== 1'b1 && waited <= SYMBOL_CLOCKS + SETTLE_CLOCKS);
    if (bit_ready !== 1'b1)
      fail("bit held valid for a whole symbol and a settling time and not taken");
  endtask

  // mode and data are unknown while bit_valid is low, and must not matter
  task automatic pause(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      bit_valid = 1'b0;
      mode = 1'bx;
      bit_in = 1'bx;
      if (below(16) == 0)
        band_in = !band_in;
    end
  endtask

  // band_in is held, so the band settles at the given value
  task automatic settle_band(input logic band);
    @(negedge clk);
    bit_valid = 1'b0;
    mode = 1'bx;
    bit_in = 1'bx;
    band_in = band;
    repeat (SYMBOL_CLOCKS + SETTLE_CLOCKS + 2) @(negedge clk);
  endtask

  // a reset clears the settling count with band_sel, so bit_valid is kept low after one that
  // finds the band moved or still settling
  function automatic bit band_unsettled();
    return band_sel !== 1'b0 || edge_index - band_edge < SETTLE_CLOCKS;
  endfunction

  task automatic wait_out_settling(input bit unsettled);
    if (unsettled) begin
      resets_unsettled++;
      pause(SETTLE_CLOCKS);
    end
  endtask

  task automatic reset_inside_symbol(input int phase, input int hold);
    bit unsettled;

    @(negedge clk);
    bit_valid = 1'b0;
    repeat (phase) @(negedge clk);
    unsettled = band_unsettled();
    rst_n = 1'b0;
    resets_in_symbol++;
    repeat (hold) @(negedge clk);
    rst_n = 1'b1;
    wait_out_settling(unsettled);
  endtask

  // rst_n is kept clear of rising clk edges, so that it never races clk in the simulator
  task automatic wait_clear_of_edge(input realtime delay);
    realtime at;
    realtime since;

    at = $realtime + delay;
    since = at - CLOCK_NS / 2 - CLOCK_NS * $floor((at - CLOCK_NS / 2) / CLOCK_NS);
    if (since < EDGE_CLEAR_NS)
      at += EDGE_CLEAR_NS - since;
    else if (since > CLOCK_NS - EDGE_CLEAR_NS)
      at += CLOCK_NS - since + EDGE_CLEAR_NS;
    #(at - $realtime);
  endtask

  // a bit is offered across the release, so that any bit taken too soon shows
  task automatic reset_with_bit_offered(input int hold_steps);
    int asserted_edge;
    bit unsettled;

    unsettled = band_unsettled();
    rst_n = 1'b0;
    resets_off_edge++;
    asserted_edge = edge_index;
    mode = 1'(below(2));
    bit_in = 1'(below(2));
    bit_valid = !unsettled;
    wait_clear_of_edge(0.5 + 0.1 * hold_steps);
    rst_n = 1'b1;
    if (edge_index == asserted_edge)
      releases_in_clock++;
    wait_out_settling(unsettled);
  endtask

  // a pulse starts, and 2 to 4 ns later rst_n falls inside it
  task automatic reset_in_pulse(input logic ppm, input logic data, input realtime after, input int hold_steps);
    send(ppm, data);
    wait (ck_pulse === 1'b1);
    #(after);
    resets_in_pulse++;
    reset_with_bit_offered(hold_steps);
  endtask

  // rst_n falls at any sub-clock offset, but never in the first 2 ns of a pulse
  task automatic reset_anywhere(input int delay_steps, input int hold_steps);
    realtime high;

    wait_clear_of_edge(0.2 + 0.1 * delay_steps);
    high = $realtime - pulse_rise;
    if (ck_pulse === 1'b1 && high < PULSE_CLEAR_NS) begin
      resets_moved++;
      #(PULSE_CLEAR_NS - high + 0.1 * below(5));
    end
    if (ck_pulse === 1'b1)
      resets_in_pulse++;
    reset_with_bit_offered(hold_steps);
  endtask

  initial begin : stimulus
    logic ppm;
    logic pulse_ppm;

    // band_sel leaves its unknown level at the first reset, which counts as a move
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    pause(2 + SETTLE_CLOCKS);

    // random bits in both modes, with gaps, new frames and resets inside symbols
    ppm = 1'b0;
    for (int count = 0; count < RANDOM_BITS; count++) begin
      if (below(4) == 0)
        ppm = !ppm;
      send(ppm, 1'(below(2)));
      case (below(64))
        0, 1, 2, 3, 4, 5: begin
          pause(1 + below(3));
          gaps++;
        end
        6, 7: pause(3 + below(4));
        8: reset_inside_symbol(below(SYMBOL_CLOCKS), 2 + below(3));
        9: begin
          pulse_ppm = 1'(below(2));
          reset_in_pulse(pulse_ppm, pulse_ppm ? 1'(below(2)) : 1'b1, PULSE_CLEAR_NS + 0.1 * below(21), below(120));
        end
        10: reset_anywhere(below(97), below(120));
        default: ;
      endcase
    end

    // the closest pulses: a late slot, then an early one
    pause(4);
    for (int count = 0; count < CLOSEST_PAIRS; count++) begin
      send(1'b1, 1'b1);
      if (count % 2 == 0)
        send(1'b1, 1'b0);
      else
        send(1'b0, 1'b1);
    end

    // a reset in every phase of a ppm one, each followed by a new frame
    for (int phase = 0; phase < SYMBOL_CLOCKS; phase++) begin
      send(1'b0, 1'b1);
      send(1'b1, 1'b1);
      reset_inside_symbol(phase, 2);
      send(1'b1, 1'b0);
      send(1'b0, 1'b1);
    end

    // resets inside ook ones and ppm zeros, released before the next edge with a bit offered
    settle_band(1'b0);
    for (int step = 0; step <= 20; step++)
      reset_in_pulse(step % 2 == 1, step % 2 == 0, PULSE_CLEAR_NS + 0.1 * step, (20 - step) / 2);

    pause(2 * SYMBOL_CLOCKS);
    band_in = !band_sel;
    pause(4);

    if (!short_done)
      fail("short settling count did not finish");
    if (expected.size() != 0)
      fail($sformatf("%0d pulses still expected at the end", expected.size()));
    if (pulses_seen != macro_pulses)
      fail($sformatf("%0d pulses seen, the macro counted %0d", pulses_seen, macro_pulses));

    $display("ook symbols sent: %0d (%0d ones)", ook_symbols, ook_ones);
    $display("ppm symbols sent: %0d (%0d ones)", ppm_symbols, ppm_ones);
    $display("frames: %0d, mode changes: %0d, gaps: %0d, resets inside a symbol: %0d",
             frames, mode_changes, gaps, resets_in_symbol);
    $display("resets at sub-clock offsets: %0d, %0d inside a pulse, %0d released before the next clk edge",
             resets_off_edge, resets_in_pulse, releases_in_clock);
    $display("resets moved past the first %0.1f ns of a pulse: %0d", PULSE_CLEAR_NS, resets_moved);
    $display("pulses: %0d, of which %0d at the least spacing of %0d clocks", pulses_seen, closest, SLOT_CLOCKS);
    $display("band changes: %0d, %0d of them inside a settling time, first frames after them: %0d ook, %0d ppm",
             band_changes, band_restarts, ook_after_band, ppm_after_band);
    $display("resets with the band moved or settling, followed by %0d clocks with no bit offered: %0d",
             SETTLE_CLOCKS, resets_unsettled);
    $display("second gon_mod with SETTLE_CLOCKS %0d on a %0.1f ns clock: %0d band moves counted",
             SHORT_SETTLE_CLOCKS, SHORT_CLOCK_NS, short_trials);
    $display("clock edges: %0d", edge_index);
    $display("macro timing errors: %0d", macro_errors);
    $display("failures = %0d", failures + macro_errors);
    $finish;
  end

endmodule
