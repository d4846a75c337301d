`timescale 1ns / 1ps

// en, regulate, skip and rst_n move on 100 ns steps after an edge, and checks look 1 ns after
// an edge or 50 ns into a step, so no check races the logic

module cp_ctrl_tb;

  localparam realtime PERIOD = 4000.0;  // 250 kHz
  localparam int MAX_SHOWN = 40;  // failure messages printed; all are counted
  localparam int RANDOM_STEPS = 300;
  localparam int SEED = 1307;
  localparam int SKIP_STEPS = 600;
  localparam int SKIP_SEED = 2411;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic regulate = 1'b0;
  logic skip = 1'b0;
  logic pump_en;
  logic rdy;

  cp_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .regulate(regulate),
      .skip(skip),
      .pump_en(pump_en),
      .rdy(rdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  int unsigned ready_cycles;
  int unsigned max_skips;
  int failures = 0;
  int checks = 0;
  int rdy_rises = 0;
  int pump_en_changes = 0;
  int skipped_counting = 0;  // falling edges with run high and pump_en low, before rdy
  int skipped_ready = 0;  // the same with rdy high
  int unsigned held_in_row = 0;  // falling edges in a row that held the pump off while regulated
  bit reset_seen = 1'b0;  // reset has been asserted once: outputs must be known
  bit model_on = 1'b1;  // the reference model is compared at every sample
  bit finished = 1'b0;
  realtime last_rise_time = 0.0;
  realtime last_fall_time = 0.0;
  realtime pump_en_rise_time = 0.0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_SHOWN) $display("FAIL at %t: %s", $realtime, what);
    end
  endfunction

  task automatic finish_run();
    if (!finished) begin
      finished = 1'b1;
      $display("ran %0d checks; rdy rose %0d times; %0d periods skipped in counts, %0d while ready",
               checks, rdy_rises, skipped_counting, skipped_ready);
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // monitors, always on

  always @(posedge clk) last_rise_time = $realtime;
  always @(negedge clk) last_fall_time = $realtime;

  // pump_en may change only at a falling edge of clk, while clk is low, so
  // that the clock generator's phases are never cut short; only reset may
  // clear it at another time.
  always @(pump_en) begin
    if (reset_seen && rst_n === 1'b1) begin
      pump_en_changes++;
      check(clk === 1'b0, "pump_en changed while clk was not low");
      check($realtime == last_fall_time, "pump_en changed away from a falling edge of clk");
    end
  end

  // A high pump_en lasts whole clock periods.
  always @(posedge pump_en) pump_en_rise_time = $realtime;
  always @(negedge pump_en) begin
    if (reset_seen && rst_n === 1'b1) begin
      check($realtime - pump_en_rise_time >= PERIOD &&
                $rtoi($realtime - pump_en_rise_time) % $rtoi(PERIOD) == 0,
            $sformatf("pump_en was high for %0t, not a whole number of periods",
                      $realtime - pump_en_rise_time));
    end
  end

  // rdy is a rising-edge flop: it may change only at a rising edge of clk,
  // or be cleared by reset.
  always @(rdy) begin
    if (reset_seen && rst_n === 1'b1) begin
      check(clk === 1'b1 && $realtime == last_rise_time, "rdy changed away from a rising edge of clk");
    end
  end
  always @(posedge rdy) if (reset_seen) rdy_rises++;

  // reference model
  // en and regulate go through two rising-edge flops each. At the next
  // falling edge en reaches run, and skip, taken only while regulate is high
  // and fewer than MAX_SKIPS falling edges in a row with run high have taken
  // it, reaches skip_q. pump_en is run and not skip_q. rdy rises at the
  // READY_CYCLES-th rising edge that finds run high, and the first rising
  // edge that finds run low clears it.

  logic [1:0] m_sync;
  logic [1:0] m_regulate_sync;
  logic m_run;
  logic m_skip_q;
  logic m_hold;
  logic m_pump_en;
  logic m_rdy;
  int unsigned m_count;
  int unsigned m_skipped;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_sync          <= 2'b00;
      m_regulate_sync <= 2'b00;
      m_count         <= 0;
      m_rdy           <= 1'b0;
    end else begin
      m_sync          <= {m_sync[0], en};
      m_regulate_sync <= {m_regulate_sync[0], regulate};
      if (m_run !== 1'b1) begin
        m_count <= 0;
        m_rdy   <= 1'b0;
      end else if (m_count < ready_cycles) begin
        m_count <= m_count + 1;
        m_rdy   <= m_count + 1 == ready_cycles;
      end
    end
  end

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_run     <= 1'b0;
      m_skip_q  <= 1'b0;
      m_skipped <= 0;
    end else begin
      m_run     <= m_sync[1];
      m_skip_q  <= m_hold;
      m_skipped <= m_sync[1] && m_hold ? m_skipped + 1 : 0;
    end
  end

  assign m_hold = skip && m_regulate_sync[1] && m_skipped < max_skips;
  assign m_pump_en = m_run && !m_skip_q;

  // skip limit, checked at every falling edge against the model's run and
  // synchronised regulate
  always @(negedge clk) begin
    #1;
    if (reset_seen) begin
      if (rst_n === 1'b1 && m_run === 1'b1 && m_regulate_sync[1] === 1'b1 && pump_en === 1'b0)
        held_in_row++;
      else held_in_row = 0;
      check(held_in_row <= max_skips,
            $sformatf("%0d falling edges in a row held the pump off, MAX_SKIPS is %0d", held_in_row,
                      max_skips));
    end
  end

  // skipped cycles, to show that the skip tests reached both states
  always @(negedge clk) begin
    #1;
    if (reset_seen && m_run === 1'b1 && pump_en === 1'b0) begin
      if (rdy === 1'b1) skipped_ready++;
      else skipped_counting++;
    end
  end

  // clock gate
  // A period without a gclk pulse must be one in which no flop had a new
  // value to take. Ahead of each rising edge, with the gate's enable low
  // but for en and regulate, every flop other than en_meta and
  // regulate_meta must already hold its next value, so that a short pulse
  // from an undecided gate latch moves nothing else.

  int unsigned gclk_pulses = 0;
  bit gclk_seen = 1'b0;
  bit sync_gclk_seen = 1'b0;
  bit count_gclk_seen = 1'b0;
  always @(posedge dut.gclk) begin
    gclk_pulses++;
    gclk_seen = 1'b1;
  end
  always @(posedge dut.sync_gclk) sync_gclk_seen = 1'b1;
  always @(posedge dut.count_gclk) count_gclk_seen = 1'b1;

  function automatic bit held(input bit synchronisers, input bit counter, input bit run, input bit skip_path);
    bit held_off;
    logic [$bits(dut.count)-1:0] next_count;
    logic next_rdy;
    held_off = dut.regulate_sync && skip && dut.skipped < max_skips;
    next_count = !dut.run ? '0 : !dut.rdy ? dut.count + 1'b1 : dut.count;
    next_rdy = !dut.run ? 1'b0 : !dut.rdy ? dut.count == ready_cycles - 1 : dut.rdy;
    held = 1'b1;
    if (synchronisers) held &= dut.en_sync === dut.en_meta && dut.regulate_sync === dut.regulate_meta;
    if (counter) held &= dut.count === next_count && dut.rdy === next_rdy;
    if (run) held &= dut.run === dut.en_sync;
    if (skip_path)
      held &= dut.pump_en === (dut.en_sync && !held_off) &&
              dut.skipped === (dut.en_sync && held_off ? dut.skipped + 1'b1 : '0);
  endfunction

  always @(negedge clk) begin
    #1990;
    if (reset_seen && rst_n === 1'b1) begin
      if (!(dut.en_meta != dut.en_sync || dut.regulate_meta != dut.regulate_sync ||
            dut.run != dut.en_sync || (dut.regulate_sync && dut.en_sync) || dut.skipped != '0 ||
            (dut.run && !dut.rdy) || (!dut.run && (dut.rdy || dut.count != '0))))
        check(held(1'b1, 1'b1, 1'b1, 1'b1),
              "a flop other than the first synchroniser stages has a new value while the gate would shut");
      if (!(dut.en_meta != dut.en_sync || dut.regulate_meta != dut.regulate_sync || dut.run != dut.en_sync))
        check(held(1'b1, 1'b0, 1'b1, 1'b0),
              "a synchroniser flop other than the first stages has a new value while its gate would shut");
    end
  end

  always @(posedge clk) begin
    gclk_seen = 1'b0;
    sync_gclk_seen = 1'b0;
    count_gclk_seen = 1'b0;
    #1;
    if (reset_seen && rst_n === 1'b1) begin
      if (!sync_gclk_seen)
        check(dut.en_meta === en && dut.regulate_meta === regulate && held(1'b1, 1'b0, 1'b0, 1'b0),
              "a rising edge without a sync_gclk pulse left a synchroniser behind");
      if (!count_gclk_seen)
        check(held(1'b0, 1'b1, 1'b0, 1'b0), "a rising edge without a count_gclk pulse left the count behind");
    end
  end

  always @(negedge clk) begin
    if (reset_seen && rst_n === 1'b1) begin
      if (!sync_gclk_seen) check(held(1'b0, 1'b0, 1'b1, 1'b0), "a falling edge without a sync_gclk pulse left run behind");
      if (!gclk_seen) check(held(1'b0, 1'b0, 1'b0, 1'b1), "a falling edge without a gclk pulse left the skip path behind");
    end
  end

  // the gate stays shut for n periods, while idle or ready in the clamp mode
  task automatic expect_gate_shut(input int n, input string when);
    int unsigned pulses_before;
    pulses_before = gclk_pulses;
    repeat (n) @(posedge clk);
    #1;
    check(gclk_pulses == pulses_before, $sformatf("%0d gclk pulses %s", gclk_pulses - pulses_before, when));
  endtask

  // sampler: from the first reset on, no output may be X or Z, and both
  // must match the model (except while the model is off, in the short
  // pulse tests, where the specification allows two behaviours).
  initial begin
    #50;
    forever begin
      if (reset_seen) begin
        check(!$isunknown(pump_en), "pump_en is X or Z");
        check(!$isunknown(rdy), "rdy is X or Z");
        if (model_on) begin
          check(pump_en === m_pump_en, $sformatf("pump_en is %b, the model's %b", pump_en, m_pump_en));
          check(rdy === m_rdy, $sformatf("rdy is %b, the model's %b", rdy, m_rdy));
        end
      end
      #100;
    end
  end

  // directed checks

  task automatic expect_outputs(input logic want_pump_en, input logic want_rdy, input string when);
    check(pump_en === want_pump_en, $sformatf("pump_en is %b %s, expected %b", pump_en, when, want_pump_en));
    check(rdy === want_rdy, $sformatf("rdy is %b %s, expected %b", rdy, when, want_rdy));
  endtask

  // outputs held at the given values for n periods, looked at after every edge.
  task automatic expect_steady(input logic want_pump_en, input logic want_rdy, input int n,
                               input string when);
    repeat (n) begin
      @(posedge clk) #1 expect_outputs(want_pump_en, want_rdy, when);
      @(negedge clk) #1 expect_outputs(want_pump_en, want_rdy, when);
    end
  endtask

  // called right after the input named source (en or regulate) has changed
  // between two edges, in a way that takes pump_en to value. The two
  // synchroniser flops take one rising edge each and pump_en follows at the
  // falling edge after the second: not sooner (a lost synchroniser flop), not
  // at a rising edge (a swapped clock edge), not later. rdy holds want_rdy
  // until then.
  task automatic expect_pump_en_follows(input logic value, input logic want_rdy, input string source);
    @(posedge clk) #1 expect_outputs(~value, want_rdy, {"after the first rising edge past ", source});
    @(negedge clk) #1 expect_outputs(~value, want_rdy, "after the falling edge past one synchroniser flop");
    @(posedge clk) #1 expect_outputs(~value, want_rdy, {"after the second rising edge past ", source});
    @(negedge clk) #1 expect_outputs(value, want_rdy, "after the falling edge past both synchroniser flops");
  endtask

  // called right after the falling edge at which pump_en rose: rdy rises at
  // the READY_CYCLES-th rising edge, not one early, not one late.
  task automatic expect_full_count();
    for (int unsigned k = 1; k <= ready_cycles; k++) begin
      @(posedge clk) #1;
      check(pump_en === 1'b1, $sformatf("pump_en fell during the count, at enabled edge %0d", k));
      if (k < ready_cycles)
        check(rdy === 1'b0, $sformatf("rdy is %b after %0d enabled rising edges, READY_CYCLES is %0d",
                                      rdy, k, ready_cycles));
      else
        check(rdy === 1'b1, $sformatf("rdy is %b after %0d enabled rising edges, READY_CYCLES is %0d",
                                      rdy, k, ready_cycles));
      @(negedge clk) #1;
      check(rdy === (k == ready_cycles),
            $sformatf("rdy is %b at the falling edge after enabled edge %0d", rdy, k));
    end
  endtask

  // rdy alone, after each of the next n rising edges of a count that has
  // counted edges behind it, for checks that leave pump_en to the model.
  task automatic expect_ready_after(input int unsigned n, input int unsigned counted);
    for (int unsigned k = 1; k <= n; k++) begin
      @(posedge clk) #1;
      check(rdy === (counted + k >= ready_cycles),
            $sformatf("rdy is %b after %0d running rising edges, READY_CYCLES is %0d", rdy, counted + k,
                      ready_cycles));
    end
  endtask

  // called right after a falling edge with run high, counted rising edges of
  // the count and held skipped falling edges in a row behind it. skip is
  // driven in the high phase of each of the next n periods, numbered from 1,
  // high in periods first to last and low in the others. When regulated,
  // pump_en must be low from the falling edge of every skipped period to the
  // next falling edge, except that the edge after MAX_SKIPS skipped ones in a
  // row pumps and starts the row again. pump_en is high otherwise, and rdy
  // goes by the count alone.
  task automatic skip_periods(input int unsigned n, input int unsigned first, input int unsigned last,
                              input int unsigned counted, input bit regulated, input int unsigned held);
    logic want_pump_en;
    logic want_rdy;
    want_pump_en = pump_en;
    for (int unsigned k = 1; k <= n; k++) begin
      want_rdy = counted + k >= ready_cycles;
      @(posedge clk) #1;
      expect_outputs(want_pump_en, want_rdy, $sformatf("after rising edge %0d of a skip pattern", k));
      #(100.0 * (2 + k % 17) - 1.0) skip = k >= first && k <= last;
      want_pump_en = !(regulated && skip && held < max_skips);
      held = want_pump_en ? 0 : held + 1;
      @(negedge clk) #1;
      expect_outputs(want_pump_en, want_rdy, $sformatf("after falling edge %0d of a skip pattern", k));
    end
  endtask

  // called right after a falling edge with run high: one period with skip
  // set to level early in the high phase. pump_en holds its value through
  // the rising edge and takes want_pump_en at the falling edge.
  task automatic skip_period(input logic level, input logic want_pump_en, input logic want_rdy,
                             input string when);
    logic held_pump_en;
    held_pump_en = pump_en;
    @(posedge clk) #1 expect_outputs(held_pump_en, want_rdy, {"after the rising edge ", when});
    #499 skip = level;
    @(negedge clk) #1 expect_outputs(want_pump_en, want_rdy, {"after the falling edge ", when});
  endtask

  // called right after the first skipped falling edge of a run, with skip
  // and regulate high and rdy high. regulate falls just before the falling
  // edge that ends the run (late_high_phase) or just after it. That is too
  // late to stop the next run from starting, but the second edge of that run
  // has seen regulate low past both synchroniser flops and must pump.
  task automatic expect_regulate_release(input bit late_high_phase);
    expect_steady(1'b0, 1'b1, max_skips - 1, "while regulate and skip hold pump_en off");
    if (late_high_phase) begin
      @(posedge clk) #1900 regulate = 1'b0;
      @(negedge clk) #1 expect_outputs(1'b1, 1'b1, "at the falling edge that ends the skip run");
    end else begin
      @(posedge clk) #1 expect_outputs(1'b0, 1'b1, "ahead of the falling edge that ends the skip run");
      @(negedge clk) #1 expect_outputs(1'b1, 1'b1, "at the falling edge that ends the skip run");
      #899 regulate = 1'b0;
    end
    @(posedge clk) #1 expect_outputs(1'b1, 1'b1, "after the first rising edge past regulate");
    @(negedge clk) #1 expect_outputs(1'b0, 1'b1, "after the falling edge past one synchroniser flop");
    @(posedge clk) #1 expect_outputs(1'b0, 1'b1, "after the second rising edge past regulate");
    @(negedge clk) #1 expect_outputs(1'b1, 1'b1, "after the falling edge past both synchroniser flops");
    expect_steady(1'b1, 1'b1, 2, "after regulate fell with skip high");
  endtask

  // en falls between edges while the pump is ready: pump_en falls first, at
  // the falling edge after the second rising edge, rdy at the next rising edge.
  task automatic expect_disable_from_ready();
    expect_pump_en_follows(1'b0, 1'b1, "en");
    @(posedge clk) #1 expect_outputs(1'b0, 1'b0, "at the rising edge after pump_en fell");
  endtask

  // A pulse of en shorter than a period, from rise_at to fall_at ns after a
  // rising edge. pump_en must either ignore it or give a high pulse of whole
  // periods (the monitors check its edges), and rdy may rise only if that
  // pulse spans READY_CYCLES rising edges. All is low again afterwards.
  task automatic short_pulse(input realtime rise_at, input realtime fall_at, input string name);
    int enabled_edges;
    bit rdy_seen;
    enabled_edges = 0;
    rdy_seen = 1'b0;
    model_on = 1'b0;
    @(posedge clk);
    #(rise_at) en = 1'b1;
    #(fall_at - rise_at) en = 1'b0;
    repeat (6) begin
      @(posedge clk) #1;
      if (pump_en === 1'b1) enabled_edges++;
      if (rdy === 1'b1) rdy_seen = 1'b1;
      @(negedge clk) #1;
    end
    check(rdy_seen == (enabled_edges >= ready_cycles),
          $sformatf("%s: rdy %s after a pump_en pulse of %0d rising edges, READY_CYCLES is %0d", name,
                    rdy_seen ? "rose" : "stayed low", enabled_edges, ready_cycles));
    expect_steady(1'b0, 1'b0, 2, {name, ", after the pulse"});
    model_on = 1'b1;
  endtask

  // the run

  initial begin
    int seed;
    int skip_seed;
    int rises_before;
    int skipped_counting_before;
    int skipped_ready_before;
    bit events_done;
    $timeformat(-9, 0, " ns", 12);
    ready_cycles = dut.READY_CYCLES;
    max_skips = dut.MAX_SKIPS;
    $display("cp_ctrl READY_CYCLES = %0d, MAX_SKIPS = %0d", ready_cycles, max_skips);
    if (ready_cycles < 1) begin
      check(1'b0, "READY_CYCLES below 1");
      finish_run();
    end

    // reset: outputs low as soon as it is asserted, in reset with en high
    // or low, and right after release
    $display("test: reset");
    #300 reset_seen = 1'b1;
    rst_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was asserted");
    @(posedge clk) #700 en = 1'b1;
    regulate = 1'b1;
    skip = 1'b1;
    expect_steady(1'b0, 1'b0, 4, "in reset with en, regulate and skip high");
    @(posedge clk) #900 en = 1'b0;
    regulate = 1'b0;
    skip = 1'b0;
    expect_steady(1'b0, 1'b0, 2, "in reset with en low");
    @(negedge clk) #900 rst_n = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was released");
    expect_steady(1'b0, 1'b0, 4, "after reset with en low");

    // enable during the high phase of clk, count, stay ready, disable during
    // the low phase
    $display("test: enable, count and disable");
    @(posedge clk) #1000 en = 1'b1;
    expect_pump_en_follows(1'b1, 1'b0, "en");
    expect_full_count();
    expect_steady(1'b1, 1'b1, 8, "while enabled and ready");
    expect_gate_shut(8, "while enabled and ready in the clamp mode");
    @(negedge clk) #1300 en = 1'b0;
    expect_disable_from_ready();
    expect_steady(1'b0, 1'b0, 3, "after disable");
    expect_gate_shut(8, "while idle");

    // enable during the low phase: a re-enable counts in full again
    $display("test: re-enable after ready");
    @(negedge clk) #700 en = 1'b1;
    expect_pump_en_follows(1'b1, 1'b0, "en");
    expect_full_count();
    expect_steady(1'b1, 1'b1, 2, "while enabled and ready");

    // en low for exactly one period, across one rising edge: pump_en drops
    // for one period, which clears rdy and the count, and the next count is
    // again full
    $display("test: one-period drop of en when ready");
    @(posedge clk) #1000 en = 1'b0;
    @(posedge clk) #1 expect_outputs(1'b1, 1'b1, "at the rising edge that sees en low");
    #999 en = 1'b1;
    @(negedge clk) #1 expect_outputs(1'b1, 1'b1, "after the falling edge past one synchroniser flop");
    @(posedge clk) #1 expect_outputs(1'b1, 1'b1, "after the rising edge that sees en back");
    @(negedge clk) #1 expect_outputs(1'b0, 1'b1, "at the falling edge past both synchroniser flops");
    @(posedge clk) #1 expect_outputs(1'b0, 1'b0, "at the rising edge that finds pump_en low");
    @(negedge clk) #1 expect_outputs(1'b1, 1'b0, "one period after pump_en dropped");
    expect_full_count();

    // disable before ready, as late as still keeps rdy low, then re-enable:
    // the count restarts from zero rather than finishing the old one
    if (ready_cycles >= 4) begin
      $display("test: disable before ready and re-enable");
      @(posedge clk) #1000 en = 1'b0;
      expect_disable_from_ready();
      expect_steady(1'b0, 1'b0, 2, "after disable");
      @(posedge clk) #1000 en = 1'b1;
      expect_pump_en_follows(1'b1, 1'b0, "en");
      // en falls after the (READY_CYCLES - 3)-th enabled edge: the
      // synchroniser adds two more, one short of READY_CYCLES
      repeat (ready_cycles - 3) @(posedge clk);
      #1000 en = 1'b0;
      expect_pump_en_follows(1'b0, 1'b0, "en");
      @(posedge clk) #1 expect_outputs(1'b0, 1'b0, "after a disable one edge short of ready");
      @(posedge clk) #1000 en = 1'b1;
      expect_pump_en_follows(1'b1, 1'b0, "en");
      expect_full_count();
    end else begin
      check(1'b0, $sformatf("READY_CYCLES is %0d, below the 4 that the disable before ready test needs",
                            ready_cycles));
    end

    // reset in the middle of a count, asserted while clk is high and released
    // while it is low, with en high all along: outputs low at once and in
    // reset; after release, the synchroniser and the count start over
    $display("test: reset during a count");
    @(posedge clk) #1000 en = 1'b0;
    expect_disable_from_ready();
    @(posedge clk) #1000 en = 1'b1;
    expect_pump_en_follows(1'b1, 1'b0, "en");
    repeat ((ready_cycles + 1) / 2) @(posedge clk);
    #1500 rst_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was asserted during a count");
    expect_steady(1'b0, 1'b0, 3, "in reset with en high");
    @(negedge clk) #700 rst_n = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was released with en high");
    expect_pump_en_follows(1'b1, 1'b0, "en");
    expect_full_count();

    // reset while ready, asserted during the low phase
    $display("test: reset while ready");
    @(negedge clk) #1200 rst_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was asserted while ready");
    @(posedge clk) #600 en = 1'b0;
    expect_steady(1'b0, 1'b0, 2, "in reset");
    @(posedge clk) #400 rst_n = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after reset was released with en low");
    expect_steady(1'b0, 1'b0, 3, "after reset with en low");

    // en pulses shorter than a period
    $display("test: short en pulses");
    short_pulse(200.0, 1700.0, "pulse within the high phase");
    short_pulse(2200.0, 3700.0, "pulse within the low phase");
    short_pulse(1300.0, 2800.0, "pulse across a falling edge");
    short_pulse(2700.0, 4200.0, "pulse across a rising edge");
    short_pulse(3900.0, 4100.0, "200 ns pulse across a rising edge");

    // random en and reset, against the model, from a fixed seed
    $display("test: random en and reset, seed %0d", SEED);
    seed = SEED;
    @(posedge clk) #730;
    for (int i = 0; i < RANDOM_STEPS; i++) begin
      int unsigned pick;
      int unsigned steps;  // the wait, in 100 ns steps
      pick = $unsigned($random(seed)) % 100;
      if (pick < 6) begin
        rst_n = 1'b0;
        #(100.0 * (1 + $unsigned($random(seed)) % 80));
        rst_n = 1'b1;
      end else begin
        en = ~en;
      end
      pick = $unsigned($random(seed)) % 100;
      if (pick < 50) steps = 1 + $unsigned($random(seed)) % 60;
      else if (pick < 85) steps = 1 + $unsigned($random(seed)) % 120;
      else steps = 40 * ready_cycles + $unsigned($random(seed)) % 400;
      #(100.0 * steps);
    end
    en = 1'b0;
    expect_steady(1'b0, 1'b0, 4, "after the random test");

    if (ready_cycles >= 16 && max_skips >= 1 && max_skips < ready_cycles / 4) begin
      int changes_before;

      // skips during the count: pump_en drops for exactly the skipped
      // periods, including those around the edge that raises rdy, and the
      // count is not disturbed
      $display("test: skips during the count");
      @(posedge clk) #300 regulate = 1'b1;
      expect_steady(1'b0, 1'b0, 3, "after regulate rose with en low");
      @(posedge clk) #1000 en = 1'b1;
      expect_pump_en_follows(1'b1, 1'b0, "en");
      skip_periods(ready_cycles - 3, 3, 7, 0, 1'b1, 0);
      skip_periods(6, 2, 5, ready_cycles - 3, 1'b1, 0);

      // en rises while skip is high: pump_en stays low, but run rises and
      // the count starts all the same. The falling edge at which run rises
      // is the first of the skip run.
      $display("test: enable while skip is high");
      @(posedge clk) #1000 en = 1'b0;
      expect_disable_from_ready();
      @(posedge clk) #500 skip = 1'b1;
      @(posedge clk) #1000 en = 1'b1;
      expect_steady(1'b0, 1'b0, 2, "with skip high, up to the falling edge at which run rises");
      skip_periods(ready_cycles + 2, 1, 4, 0, 1'b1, 1);

      // skips while ready: rdy stays high, also through skip held high for
      // longer than a count
      $display("test: skips while ready");
      skip_periods(4, 2, 2, ready_cycles, 1'b1, 0);
      skip_periods(10, 3, 8, ready_cycles, 1'b1, 0);
      repeat (6) skip_periods(2, 1, 1, ready_cycles, 1'b1, 0);
      skip_periods(ready_cycles + 8, 1, ready_cycles + 6, ready_cycles, 1'b1, 0);

      // skip limit: skip held high pumps at every (MAX_SKIPS + 1)-th falling
      // edge, and an edge that pumps for any other reason starts a new row
      $display("test: skip limit");
      for (int unsigned k = 1; k <= 4 * (max_skips + 1); k++)
        skip_period(1'b1, k % (max_skips + 1) == 0, 1'b1, $sformatf("of period %0d with skip held high", k));
      skip_period(1'b0, 1'b1, 1'b1, "after skip fell");

      for (int k = 1; k <= 8; k++)
        skip_period(k % 2, k % 2 == 0, 1'b1, $sformatf("of period %0d with skip toggling", k));

      skip_period(1'b1, 1'b0, 1'b1, "of a single skip");
      skip_period(1'b0, 1'b1, 1'b1, "after a single skip");
      for (int unsigned k = 1; k <= max_skips + 1; k++)
        skip_period(1'b1, k > max_skips, 1'b1, $sformatf("of period %0d of a run after a single skip", k));
      skip_period(1'b0, 1'b1, 1'b1, "after the run");

      // regulate falls in the high phase before the first skip of a run, so
      // that the edge of the second skip sees it low and pumps. When
      // regulate is back, the next run is again MAX_SKIPS long.
      $display("test: regulate seen low at the second skip of a run");
      @(posedge clk) #700 regulate = 1'b0;
      skip_period(1'b1, 1'b0, 1'b1, "of the first skip, regulate falling");
      for (int k = 1; k <= 3; k++)
        skip_period(1'b1, 1'b1, 1'b1, $sformatf("of period %0d past the first skip, regulate low", k));
      @(posedge clk) #700 regulate = 1'b1;
      expect_pump_en_follows(1'b0, 1'b1, "regulate");
      for (int unsigned k = 2; k <= max_skips + 1; k++)
        skip_period(1'b1, k > max_skips, 1'b1, $sformatf("of period %0d of the run after regulate rose", k));
      skip_period(1'b0, 1'b1, 1'b1, "after the run");

      // en falls ahead of the first skip of a run, so that run falls at its
      // second edge. The re-enabled run starts with a full row of skips,
      // and the count starts over.
      $display("test: en falls in a skip run");
      #899 en = 1'b0;
      skip_period(1'b1, 1'b0, 1'b1, "of the first skip, en falling");
      skip_period(1'b1, 1'b0, 1'b1, "at which run falls");
      skip_period(1'b1, 1'b0, 1'b0, "with run low");
      #899 en = 1'b1;
      skip_period(1'b1, 1'b0, 1'b0, "after en rose");
      for (int unsigned k = 1; k <= max_skips + 1; k++)
        skip_period(1'b1, k > max_skips, 1'b0, $sformatf("of period %0d after run rose", k));
      skip_period(1'b0, 1'b1, 1'b0, "after the run");
      expect_ready_after(ready_cycles - max_skips - 1, max_skips + 1);

      // regulate low: skip is ignored, during a count as well
      $display("test: skip ignored with regulate low");
      @(posedge clk) #900 regulate = 1'b0;
      expect_steady(1'b1, 1'b1, 3, "after regulate fell");
      skip_periods(6, 2, 2, ready_cycles, 1'b0, 0);
      skip_periods(12, 2, 9, ready_cycles, 1'b0, 0);
      repeat (4) skip_periods(2, 1, 1, ready_cycles, 1'b0, 0);
      @(posedge clk) #500 skip = 1'b1;
      @(negedge clk) #1300 en = 1'b0;
      expect_disable_from_ready();
      expect_steady(1'b0, 1'b0, 2, "after disable with skip high");
      @(posedge clk) #1000 en = 1'b1;
      expect_pump_en_follows(1'b1, 1'b0, "en");
      expect_full_count();

      // regulate toggled while pumping and ready: with skip high it moves
      // pump_en through its synchroniser, with skip low it changes nothing,
      // and rdy stays high throughout. Each rise starts a skip run, and each
      // fall cuts the following run short after one skip.
      $display("test: regulate toggled while pumping");
      changes_before = pump_en_changes;
      @(posedge clk) #700 regulate = 1'b1;
      expect_pump_en_follows(1'b0, 1'b1, "regulate");
      expect_regulate_release(1'b0);
      @(negedge clk) #100 regulate = 1'b1;
      expect_pump_en_follows(1'b0, 1'b1, "regulate");
      expect_regulate_release(1'b1);
      @(posedge clk) #500 skip = 1'b0;
      for (int i = 0; i < 8; i++) begin
        @(posedge clk) #(100.0 + (600 * i) % 3800) regulate = ~regulate;
      end
      expect_steady(1'b1, 1'b1, 3, "after regulate toggled with skip low");
      check(pump_en_changes - changes_before == 8,
            $sformatf("pump_en changed %0d times while regulate was toggled, expected 8",
                      pump_en_changes - changes_before));

      // regulate toggled during a count with skip high: pump_en starts and
      // stops, the model follows it, and rdy rises on time
      $display("test: regulate toggled during a count");
      @(negedge clk) #1300 en = 1'b0;
      expect_disable_from_ready();
      @(posedge clk) #500 skip = 1'b1;
      @(posedge clk) #1000 en = 1'b1;
      expect_pump_en_follows(1'b1, 1'b0, "en");
      changes_before = pump_en_changes;
      fork
        expect_ready_after(ready_cycles + 2, 0);
        for (int i = 0; i < 10; i++) begin
          repeat (i % 3) @(posedge clk);
          @(posedge clk) #(100.0 + (600 * i) % 3800) regulate = ~regulate;
        end
      join
      check(pump_en_changes - changes_before >= 6,
            $sformatf("pump_en changed only %0d times while regulate was toggled during a count",
                      pump_en_changes - changes_before));
      @(posedge clk) #500 skip = 1'b0;
      expect_steady(1'b1, 1'b1, 2, "after the toggled count");
    end else begin
      check(1'b0, $sformatf("READY_CYCLES = %0d and MAX_SKIPS = %0d leave the skip tests no room",
                            ready_cycles, max_skips));
    end

    // random skip within the high phase of clk, where the comparator leaves
    // it, against random regulate, en and reset, checked by the model
    $display("test: random skip, regulate, en and reset, seed %0d", SKIP_SEED);
    @(posedge clk) #1000 en = 1'b0;
    regulate = 1'b0;
    expect_disable_from_ready();
    seed = SKIP_SEED;
    skip_seed = SKIP_SEED + 1;
    rises_before = rdy_rises;
    skipped_counting_before = skipped_counting;
    skipped_ready_before = skipped_ready;
    events_done = 1'b0;
    fork
      while (!events_done) begin
        int unsigned first;
        @(posedge clk);
        first = 1 + $unsigned($random(skip_seed)) % 18;
        #(100.0 * first);
        if ($unsigned($random(skip_seed)) % 100 < 35) skip = ~skip;
        if ($unsigned($random(skip_seed)) % 100 < 20) begin
          #(100.0 * (1 + $unsigned($random(skip_seed)) % (19 - first)));
          skip = ~skip;
        end
      end
      begin
        @(posedge clk) #730;
        for (int i = 0; i < SKIP_STEPS; i++) begin
          int unsigned pick;
          int unsigned steps;
          pick = $unsigned($random(seed)) % 100;
          if (pick < 2) begin
            rst_n = 1'b0;
            #(100.0 * (1 + $unsigned($random(seed)) % 80));
            rst_n = 1'b1;
          end else if (pick < (en ? 10 : 50)) begin
            en = ~en;
          end else begin
            regulate = ~regulate;
          end
          pick = $unsigned($random(seed)) % 100;
          if (pick < 45) steps = 1 + $unsigned($random(seed)) % 40;
          else if (pick < 85) steps = 1 + $unsigned($random(seed)) % 200;
          else steps = 20 * ready_cycles + $unsigned($random(seed)) % 400;
          #(100.0 * steps);
        end
        events_done = 1'b1;
      end
    join
    @(posedge clk) #500 skip = 1'b0;
    en = 1'b0;
    regulate = 1'b0;
    repeat (3) @(posedge clk);
    expect_steady(1'b0, 1'b0, 4, "after the random skip test");
    expect_gate_shut(4, "while idle after the random skip test");
    check(rdy_rises - rises_before >= 6,
          $sformatf("rdy rose only %0d times in the random skip test", rdy_rises - rises_before));
    check(skipped_counting - skipped_counting_before >= 50,
          $sformatf("only %0d skipped periods during a count in the random skip test",
                    skipped_counting - skipped_counting_before));
    check(skipped_ready - skipped_ready_before >= 50,
          $sformatf("only %0d skipped periods while ready in the random skip test",
                    skipped_ready - skipped_ready_before));

    // a run that never exercised the outputs proves nothing
    check(rdy_rises >= 6, $sformatf("rdy rose only %0d times in the whole run", rdy_rises));
    check(checks >= 1000, "too few checks ran");
    finish_run();
  end

  // A run that hangs fails.
  initial begin
    #(PERIOD * (100.0 * (dut.READY_CYCLES + 10) + 20000.0));
    check(1'b0, "time-out");
    finish_run();
  end

endmodule
