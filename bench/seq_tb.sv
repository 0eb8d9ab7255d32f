// Self-checking bench of the sequencer inside the real-number model (bench/seq.tcl runs it)

`timescale 1ns/1ps

module seq_tb;

  // Expected sequence, in clock edges
  localparam int SYNC_FLOPS   = 2;
  localparam int KICK_CYCLES  = 4;
  localparam int PRE_CYCLES   = 8;
  localparam int READY_COUNT  = 38;
  localparam int SETTLE_COUNT = READY_COUNT - KICK_CYCLES - PRE_CYCLES;

  localparam real READY_LIMIT_US = 5.0;

  // Model levels: a 0.6 V tap, so VREF1V0 is 1.000 V at fine code 4
  localparam real VTAP_V      = 0.6;
  localparam real GAIN1V0     = 5.0 / 3.0;
  localparam real FINE_STEP   = 0.00125;
  localparam real VREF1V0_V   = 1.0;
  localparam real LEVEL_TOL_V = 1e-6;

  // Stimuli: 10 MHz clock, PD edges 37 ns after a clock edge, the model's ALIVE 1 us after EN
  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam real EDGE_OFFSET_NS  = 37.0;
  localparam real ALIVE_DELAY_NS  = 1000.0;

  real        vdda   = 1.2;
  real        vddd   = 1.2;
  real        temp_c = 27.0;
  logic [4:0] trim    = 5'd16;
  logic [2:0] trim1v0 = 3'd4;
  logic       PD      = 1'b0;
  logic       CLK     = 1'b0;
  logic       EN1V0   = 1'b1;
  real        VREF;
  real        VREF1V0;
  logic       READY;

  crabgap_model #(
    .ALIVE_DELAY_NS(ALIVE_DELAY_NS),
    .VBE1_REF      (VTAP_V),
    .R3_R2         (1.0),
    .GAIN1V0       (GAIN1V0),
    .FINE_STEP     (FINE_STEP)
  ) dut (
    .VDDA   (vdda),
    .VDDD   (vddd),
    .PD     (PD),
    .CLK    (CLK),
    .TRIM   (trim),
    .EN1V0  (EN1V0),
    .TRIM1V0(trim1v0),
    .TEMP_C (temp_c),
    .VREF   (VREF),
    .VREF1V0(VREF1V0),
    .READY  (READY)
  );

  wire       EN          = dut.EN;
  wire       KICK        = dut.KICK;
  wire       PRE         = dut.PRE;
  wire       ALIVE       = dut.ALIVE;
  wire       EN1V0_ON    = dut.EN1V0_ON;
  wire       gated_clock = dut.sequencer.gated_clock;
  wire [1:0] run_sync    = dut.sequencer.run_sync;

  // Clock. The model steps on whole nanoseconds, so the edges sit half a nanosecond off
  // them to keep ALIVE from changing in the same time step as a clock edge.
  logic clock_run = 1'b1;
  int   edges     = 0;

  initial begin
    #0.5;
    forever begin
      #(CLOCK_PERIOD_NS / 2.0);
      CLK = clock_run ? ~CLK : 1'b0;
    end
  end

  always @(posedge CLK) edges++;

  // Check bookkeeping
  int    checks   = 0;
  int    failures = 0;
  string misses   = "";

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (pass) begin
      $display("pass  %-28s %s", name, detail);
    end else begin
      failures++;
      misses = {misses, " ", name};
      $display("FAIL  %-28s %s", name, detail);
    end
  endtask

  // Edges of the outputs, counted in clock edges after PD fell
  int      wake_edge;
  realtime wake_time;
  int      kick_rise, kick_fall, pre_rise, pre_fall, ready_rise, alive_rise;
  int      kick_pulses, pre_pulses;
  realtime ready_rise_time, alive_rise_time;

  task automatic clear_record;
    kick_rise   = -1;
    kick_fall   = -1;
    pre_rise    = -1;
    pre_fall    = -1;
    ready_rise  = -1;
    alive_rise  = -1;
    kick_pulses = 0;
    pre_pulses  = 0;
  endtask

  always @(posedge KICK) begin
    kick_rise = edges - wake_edge;
    kick_pulses++;
  end
  always @(negedge KICK) kick_fall = edges - wake_edge;
  always @(posedge PRE) begin
    pre_rise = edges - wake_edge;
    pre_pulses++;
  end
  always @(negedge PRE) pre_fall = edges - wake_edge;
  always @(posedge READY) begin
    ready_rise      = edges - wake_edge;
    ready_rise_time = $realtime;
  end
  always @(posedge ALIVE) begin
    alive_rise      = edges - wake_edge;
    alive_rise_time = $realtime;
  end

  // Monitors over the whole run
  bit      monitor_on   = 1'b0;
  int      en_samples   = 0;
  int      en_errors    = 0;
  int      overlaps     = 0;
  int      unknowns     = 0;
  int      ready_rises  = 0;
  int      early_readys = 0;
  realtime alive_since  = 0;
  int      en1v0_errors = 0;
  int      en1v0_moves  = 0;
  logic    en1v0_taken;
  realtime pd_fall_time = 0;

  // EN1V0 as it was when PD fell is what the wake runs with
  always @(negedge PD) begin
    en1v0_taken  = EN1V0;
    pd_fall_time = $realtime;
  end

  always @(PD or EN or CLK or EN1V0) begin
    #0.001;
    if (monitor_on) begin
      en_samples++;
      if (EN !== ~PD)
        en_errors++;
      if (KICK === 1'b1 && PRE === 1'b1)
        overlaps++;
      if ((^{EN, KICK, PRE, READY, EN1V0_ON}) === 1'bx)
        unknowns++;
      if (EN1V0_ON !== (PD === 1'b0 ? en1v0_taken : 1'b0))
        en1v0_errors++;
    end
  end

  // EN1V0_ON may only move with PD. The time is read a step late, once the fall of PD
  // that moved it has been recorded.
  always @(EN1V0_ON) begin
    realtime changed;
    changed = $realtime;
    #0.001;
    if (monitor_on && PD === 1'b0 && changed - pd_fall_time > 0.01)
      en1v0_moves++;
  end

  always @(posedge ALIVE) alive_since = $realtime;

  // READY may only rise with ALIVE high for a full settling count
  always @(posedge READY) begin
    ready_rises++;
    if (ALIVE !== 1'b1 || $realtime - alive_since < SETTLE_COUNT * CLOCK_PERIOD_NS)
      early_readys++;
  end

  // Gated clock in power-down. An edge in the same time step as the rise of PD still
  // belongs to the running sequencer, so only edges after it count.
  realtime pd_rise_time   = 0;
  int      pd_clock_rises = 0;
  int      pd_gated_rises = 0;
  int      pd_gated_high  = 0;

  always @(posedge PD) pd_rise_time = $realtime;

  always @(posedge gated_clock) begin
    realtime risen;
    risen = $realtime;
    #0.001;
    if (monitor_on && PD === 1'b1 && pd_rise_time < risen)
      pd_gated_rises++;
  end

  always @(posedge CLK) begin
    realtime risen;
    risen = $realtime;
    #0.001;
    if (monitor_on && PD === 1'b1 && pd_rise_time < risen) begin
      pd_clock_rises++;
      if (gated_clock !== 1'b0)
        pd_gated_high++;
    end
  end

  // First clock edge after PD falls with the clock running. It must be the gated
  // clock's only rise since the fall, and load the first synchroniser flop alone.
  bit         first_edge_due    = 1'b0;
  bit         first_edge_seen   = 1'b0;
  logic       fall_clock_level;
  logic [1:0] first_edge_sync;
  int         first_edge_rises;
  int         gated_rises       = 0;
  int         first_edges_high  = 0;
  int         first_edges_low   = 0;
  int         first_edge_misses = 0;

  always @(negedge PD) begin
    first_edge_due   = clock_run;
    first_edge_seen  = 1'b0;
    fall_clock_level = CLK;
    gated_rises      = 0;
  end

  always @(posedge PD) first_edge_due = 1'b0;

  always @(posedge gated_clock) gated_rises++;

  always @(posedge CLK) begin
    #0.001;
    if (first_edge_due && PD === 1'b0) begin
      first_edge_due   = 1'b0;
      first_edge_seen  = 1'b1;
      first_edge_sync  = run_sync;
      first_edge_rises = gated_rises;
      if (fall_clock_level === 1'b1)
        first_edges_high++;
      else
        first_edges_low++;
      if (run_sync !== 2'b01 || gated_rises != 1)
        first_edge_misses++;
    end
  end

  // Stimulus steps
  task automatic after_edges(input int count, input real offset_ns);
    repeat (count) @(posedge CLK);
    #(offset_ns);
  endtask

  task automatic wake_after(input real offset_ns);
    after_edges(1, offset_ns);
    clear_record();
    wake_edge = edges;
    wake_time = $realtime;
    PD = 1'b0;
  endtask

  task automatic wake;
    wake_after(EDGE_OFFSET_NS);
  endtask

  task automatic power_down(input int hold_edges);
    after_edges(1, EDGE_OFFSET_NS);
    PD = 1'b1;
    after_edges(hold_edges, 0.0);
  endtask

  function automatic bit all_reset;
    return EN === 1'b0 && KICK === 1'b0 && PRE === 1'b0 && READY === 1'b0 && EN1V0_ON === 1'b0;
  endfunction

  function automatic string pick(input bit condition, input string when_set,
                                 input string when_clear);
    if (condition)
      return when_set;
    return when_clear;
  endfunction

  function automatic string outputs;
    return $sformatf("EN %b KICK %b PRE %b READY %b EN1V0_ON %b", EN, KICK, PRE, READY, EN1V0_ON);
  endfunction

  function automatic bit level_is(input real value, input real expected);
    return value >= expected - LEVEL_TOL_V && value <= expected + LEVEL_TOL_V;
  endfunction

  function automatic string second_output;
    return $sformatf("EN1V0 %b EN1V0_ON %b VREF1V0 %.6f V READY %b", EN1V0, EN1V0_ON, VREF1V0, READY);
  endfunction

  // PD asserted at the given edge of a wake, between edges or on one. The phase must have
  // been reached, every output must be back at reset one time step later and stay there.
  task automatic abort_wake(input string name, input int edge_count, input bit on_edge,
                            input bit reached);
    bit    phase_seen;
    bit    reset_now;
    bit    reset_held;
    string state;
    string where;
    where      = pick(on_edge, "on", "20 ns after");
    phase_seen = reached;
    state      = outputs();
    PD         = 1'b1;
    #0.001;
    reset_now  = all_reset();
    after_edges(5, 20.0);
    reset_held = all_reset();
    check(name, phase_seen && reset_now && reset_held,
          $sformatf("PD %s edge %0d, before: %s; phase %0s, reset at once %0s, held %0s",
                    where, edge_count, state,
                    pick(phase_seen, "reached", "missed"), pick(reset_now, "yes", "no"),
                    pick(reset_held, "yes", "no")));
  endtask

  task automatic check_kick_pre(input string prefix);
    check({prefix, "_kick_start"}, kick_rise == SYNC_FLOPS + 1 && kick_pulses == 1,
          $sformatf("KICK rose at edge %0d, %0d pulse(s), expected edge %0d and one",
                    kick_rise, kick_pulses, SYNC_FLOPS + 1));
    check({prefix, "_kick_length"}, kick_fall - kick_rise == KICK_CYCLES,
          $sformatf("KICK high %0d cycles, expected %0d", kick_fall - kick_rise, KICK_CYCLES));
    check({prefix, "_pre_start"}, pre_rise == kick_fall && pre_pulses == 1,
          $sformatf("PRE rose at edge %0d, KICK fell at edge %0d, %0d pulse(s)",
                    pre_rise, kick_fall, pre_pulses));
    check({prefix, "_pre_length"}, pre_fall - pre_rise == PRE_CYCLES,
          $sformatf("PRE high %0d cycles, expected %0d", pre_fall - pre_rise, PRE_CYCLES));
  endtask

  task automatic check_first_edge(input string prefix, input logic clock_level);
    check({prefix, "_first_edge"},
          first_edge_seen && fall_clock_level === clock_level && first_edge_sync === 2'b01
          && first_edge_rises == 1,
          pick(first_edge_seen,
               $sformatf("PD fell with CLK %b, run_sync %b after the first edge, %0d gated clock rise(s)",
                         fall_clock_level, first_edge_sync, first_edge_rises),
               "no clock edge after PD fell"));
  endtask

  // Cases
  real ready_us;
  real settle_us;
  int  expected;
  bit  ready_seen;
  bit  alive_seen;
  real level_before;

  initial begin
    after_edges(0, 10.0);
    PD = 1'b1;
    #0.001;
    monitor_on = 1'b1;

    // Reset with the clock running
    after_edges(10, 20.0);
    check("reset_holds", all_reset(), outputs());

    // First wake
    wake();
    after_edges(60, 20.0);
    check_kick_pre("wake");
    check("wake_ready_count", ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, expected %0d", ready_rise, SYNC_FLOPS + READY_COUNT));
    ready_us = (ready_rise_time - wake_time) / 1000.0;
    check("wake_ready_time", ready_rise > 0 && ready_us < READY_LIMIT_US,
          pick(ready_rise > 0, $sformatf("READY %.3f us after PD fell, limit %.1f us",
                                         ready_us, READY_LIMIT_US), "READY never rose"));

    // READY holds once set, whatever ALIVE does, until PD
    force dut.ALIVE = 1'b0;
    after_edges(30, 20.0);
    check("ready_held", READY === 1'b1 && KICK === 1'b0 && PRE === 1'b0,
          $sformatf("ALIVE forced low 30 cycles after READY: %s", outputs()));
    release dut.ALIVE;
    after_edges(2, 20.0);

    // SR-2: second wake after 1 us of PD
    power_down(1);
    alive_seen = 1'b0;
    repeat (8) begin
      after_edges(1, 10.0);
      if (ALIVE !== 1'b0)
        alive_seen = 1'b1;
    end
    check("pd_alive_low", !alive_seen && all_reset(),
          $sformatf("ALIVE %0s during the 1 us of PD, %s", pick(alive_seen, "high", "low"), outputs()));
    wake();
    after_edges(60, 20.0);
    check_kick_pre("second_wake");
    check("second_wake_ready_count", ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, expected %0d", ready_rise, SYNC_FLOPS + READY_COUNT));

    // PD pulse of 30 ns between two edges
    after_edges(1, 30.0);
    PD = 1'b1;
    #0.001;
    check("pd_pulse_resets", all_reset(), $sformatf("1 ps into a 30 ns PD: %s", outputs()));
    #29.999;
    clear_record();
    wake_edge = edges;
    wake_time = $realtime;
    PD = 1'b0;
    after_edges(60, 20.0);
    check("pd_pulse_rewake", ready_rise == SYNC_FLOPS + READY_COUNT && kick_rise == SYNC_FLOPS + 1,
          $sformatf("after the pulse KICK rose at edge %0d, READY at edge %0d", kick_rise, ready_rise));

    // SR-3: ALIVE late, 25 cycles after PD fell, long after PRE
    power_down(10);
    force dut.ALIVE = 1'b0;
    wake();
    after_edges(25, 20.0);
    ready_seen = READY === 1'b1;
    release dut.ALIVE;
    after_edges(60, 20.0);
    check_kick_pre("late_alive");
    expected = alive_rise + SYNC_FLOPS + SETTLE_COUNT;
    check("late_alive_ready_count", !ready_seen && alive_rise == 25 && ready_rise == expected,
          $sformatf("ALIVE rose after edge %0d, READY at edge %0d, expected %0d%0s",
                    alive_rise, ready_rise, expected, pick(ready_seen, ", READY before ALIVE", "")));
    settle_us = (ready_rise_time - alive_rise_time) / 1000.0;
    check("late_alive_settle_time",
          ready_rise > 0 && settle_us >= SETTLE_COUNT * CLOCK_PERIOD_NS / 1000.0,
          pick(ready_rise > 0, $sformatf("READY %.3f us after ALIVE, at least %.1f us",
                                         settle_us, SETTLE_COUNT * CLOCK_PERIOD_NS / 1000.0),
               "READY never rose"));

    // No ALIVE at all: KICK and PRE run, READY never comes
    power_down(10);
    force dut.ALIVE = 1'b0;
    wake();
    after_edges(200, 20.0);
    check_kick_pre("no_alive");
    check("no_alive_no_ready", ready_rise < 0 && READY === 1'b0,
          $sformatf("200 cycles without ALIVE: %s", outputs()));
    release dut.ALIVE;

    // ALIVE drops for 5 cycles while settling, at edge 25
    power_down(10);
    wake();
    after_edges(25, 20.0);
    force dut.ALIVE = 1'b0;
    after_edges(5, 0.0);
    ready_seen = READY === 1'b1;
    after_edges(0, 20.0);
    release dut.ALIVE;
    after_edges(60, 20.0);
    expected = alive_rise + SYNC_FLOPS + SETTLE_COUNT;
    check("alive_drop_ready_count", !ready_seen && alive_rise == 30 && ready_rise == expected,
          $sformatf("ALIVE back after edge %0d, READY at edge %0d, expected %0d%0s",
                    alive_rise, ready_rise, expected, pick(ready_seen, ", READY while ALIVE low", "")));

    // ALIVE low across one clock edge only, at edge 30
    power_down(10);
    wake();
    after_edges(30, 40.0);
    force dut.ALIVE = 1'b0;
    after_edges(1, 20.0);
    release dut.ALIVE;
    after_edges(60, 20.0);
    expected = alive_rise + SYNC_FLOPS + SETTLE_COUNT;
    check("alive_glitch_ready_count", alive_rise == 31 && ready_rise == expected,
          $sformatf("ALIVE back after edge %0d, READY at edge %0d, expected %0d",
                    alive_rise, ready_rise, expected));

    // PD in each phase of a wake
    power_down(10);
    wake();
    after_edges(1, 20.0);
    abort_wake("pd_in_sync", 1, 1'b0, EN === 1'b1 && KICK === 1'b0 && kick_rise < 0);

    wake();
    after_edges(4, 20.0);
    abort_wake("pd_in_kick", 4, 1'b0, KICK === 1'b1);

    wake();
    after_edges(10, 20.0);
    abort_wake("pd_in_pre", 10, 1'b0, PRE === 1'b1);

    wake();
    after_edges(25, 20.0);
    abort_wake("pd_in_settle", 25, 1'b0,
               ALIVE === 1'b1 && KICK === 1'b0 && PRE === 1'b0 && READY === 1'b0);

    wake();
    after_edges(25, 0.0);
    abort_wake("pd_on_clock_edge", 25, 1'b1, pre_fall > 0 && READY === 1'b0);

    wake();
    after_edges(45, 20.0);
    abort_wake("pd_in_ready", 45, 1'b0, READY === 1'b1);

    // No clock: only EN moves, and PD still resets at once
    clock_run = 1'b0;
    #1000;
    clear_record();
    PD = 1'b0;
    #10000;
    check("no_clock_wake", EN === 1'b1 && KICK === 1'b0 && PRE === 1'b0 && READY === 1'b0
                           && kick_pulses == 0,
          $sformatf("10 us after PD fell with no clock: %s", outputs()));
    PD = 1'b1;
    #0.001;
    check("no_clock_pd", all_reset(), $sformatf("1 ps after PD rose with no clock: %s", outputs()));
    #1000;
    clock_run = 1'b1;

    wake();
    after_edges(4, 20.0);
    clock_run = 1'b0;
    #10000;
    check("no_clock_holds_kick", KICK === 1'b1 && PRE === 1'b0 && READY === 1'b0 && kick_pulses == 1,
          $sformatf("clock stopped at edge 4 for 10 us: %s", outputs()));
    PD = 1'b1;
    #0.001;
    check("no_clock_reset", all_reset(), $sformatf("1 ps after PD rose, clock stopped: %s", outputs()));
    #1000;
    clock_run = 1'b1;
    after_edges(5, 20.0);

    // Second output on: both levels by READY at the usual count
    power_down(10);
    wake();
    after_edges(60, 20.0);
    check("en1v0_wake_on", EN1V0_ON === 1'b1 && level_is(VREF1V0, VREF1V0_V)
                           && ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, %s", ready_rise, second_output()));

    trim1v0 = 3'd5;
    #2;
    check("en1v0_fine_step", level_is(VREF1V0, VREF1V0_V * (1.0 + FINE_STEP)),
          $sformatf("fine code 5: %s", second_output()));
    trim1v0 = 3'd4;
    #2;

    // EN1V0 dropped while running: nothing moves until the next wake
    level_before = VREF1V0;
    after_edges(1, 30.0);
    EN1V0 = 1'b0;
    after_edges(30, 20.0);
    check("en1v0_drop_running", EN1V0_ON === 1'b1 && level_is(VREF1V0, level_before) && READY === 1'b1,
          $sformatf("30 cycles after EN1V0 fell: %s", second_output()));

    power_down(10);
    wake();
    after_edges(60, 20.0);
    check("en1v0_drop_next_wake", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0)
                                  && ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, %s", ready_rise, second_output()));

    // EN1V0 raised while running
    after_edges(1, 30.0);
    EN1V0 = 1'b1;
    after_edges(30, 20.0);
    check("en1v0_raise_running", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0) && READY === 1'b1,
          $sformatf("30 cycles after EN1V0 rose: %s", second_output()));

    // EN1V0 dropped in PRE, then the next wake
    power_down(10);
    wake();
    after_edges(10, 20.0);
    EN1V0 = 1'b0;
    after_edges(50, 20.0);
    check("en1v0_drop_in_wake", EN1V0_ON === 1'b1 && level_is(VREF1V0, VREF1V0_V)
                                && ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("EN1V0 fell at edge 10, READY rose at edge %0d, %s", ready_rise, second_output()));

    power_down(10);
    wake();
    after_edges(60, 20.0);
    check("en1v0_drop_in_wake_next", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0),
          $sformatf("next wake: %s", second_output()));

    // EN1V0 changed in power-down
    power_down(2);
    EN1V0 = 1'b1;
    after_edges(5, 20.0);
    check("en1v0_off_in_pd", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0),
          $sformatf("EN1V0 raised in PD: %s", second_output()));
    wake();
    after_edges(60, 20.0);
    check("en1v0_raise_in_pd", EN1V0_ON === 1'b1 && level_is(VREF1V0, VREF1V0_V)
                               && ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, %s", ready_rise, second_output()));

    power_down(2);
    check("en1v0_on_off_in_pd", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0),
          $sformatf("EN1V0 high in PD: %s", second_output()));
    EN1V0 = 1'b0;
    after_edges(5, 20.0);
    wake();
    after_edges(60, 20.0);
    check("en1v0_drop_in_pd", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0)
                              && ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, %s", ready_rise, second_output()));

    // A pulse inside one power-down leaves the last level
    power_down(2);
    EN1V0 = 1'b1;
    after_edges(2, 20.0);
    EN1V0 = 1'b0;
    after_edges(2, 20.0);
    wake();
    after_edges(60, 20.0);
    check("en1v0_pulse_in_pd", EN1V0_ON === 1'b0 && level_is(VREF1V0, 0.0),
          $sformatf("EN1V0 pulsed in PD: %s", second_output()));

    // No clock: the latch needs none
    power_down(2);
    EN1V0 = 1'b1;
    clock_run = 1'b0;
    #1000;
    PD = 1'b0;
    #3000;
    check("en1v0_no_clock", EN1V0_ON === 1'b1 && level_is(VREF1V0, VREF1V0_V) && READY === 1'b0,
          $sformatf("3 us after PD fell with no clock: %s", second_output()));
    PD = 1'b1;
    #1000;
    clock_run = 1'b1;
    after_edges(5, 20.0);

    // PD falling late in each phase of the clock: the gate's latch must pass the first
    // rising edge to the synchronisers, so the wake keeps its edges.
    power_down(10);
    wake_after(CLOCK_PERIOD_NS - 5.0);
    after_edges(60, 20.0);
    check_first_edge("low_phase", 1'b0);
    check_kick_pre("low_phase");
    check("low_phase_ready_count", ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, expected %0d", ready_rise, SYNC_FLOPS + READY_COUNT));

    power_down(10);
    wake_after(CLOCK_PERIOD_NS / 2.0 - 5.0);
    after_edges(60, 20.0);
    check_first_edge("high_phase", 1'b1);
    check_kick_pre("high_phase");
    check("high_phase_ready_count", ready_rise == SYNC_FLOPS + READY_COUNT,
          $sformatf("READY rose at edge %0d, expected %0d", ready_rise, SYNC_FLOPS + READY_COUNT));

    power_down(10);

    // Monitors
    monitor_on = 1'b0;
    check("en_is_not_pd", en_errors == 0 && en_samples > 100,
          $sformatf("%0d of %0d samples wrong", en_errors, en_samples));
    check("kick_pre_apart", overlaps == 0, $sformatf("%0d samples with KICK and PRE high", overlaps));
    check("en1v0_on_as_taken", en1v0_errors == 0 && en_samples > 100,
          $sformatf("%0d of %0d samples with EN1V0_ON unlike EN1V0 at the fall of PD, or high in PD",
                    en1v0_errors, en_samples));
    check("en1v0_on_moves_with_pd", en1v0_moves == 0,
          $sformatf("%0d moves of EN1V0_ON with PD steady low", en1v0_moves));
    check("outputs_known", unknowns == 0,
          $sformatf("%0d samples with an unknown output after the first PD", unknowns));
    check("ready_after_settled_alive", early_readys == 0 && ready_rises >= 7,
          $sformatf("%0d of %0d READY rises without a full settling count of ALIVE",
                    early_readys, ready_rises));
    check("pd_clock_gated", pd_gated_rises == 0 && pd_gated_high == 0 && pd_clock_rises > 100,
          $sformatf("%0d gated clock rises and %0d edges with it high, over %0d CLK edges in PD",
                    pd_gated_rises, pd_gated_high, pd_clock_rises));
    check("first_edge_reaches_sync",
          first_edge_misses == 0 && first_edges_high > 0 && first_edges_low > 0,
          $sformatf("%0d misses over %0d PD falls with CLK high and %0d with CLK low",
                    first_edge_misses, first_edges_high, first_edges_low));

    if (failures > 0)
      $display("misses:%s", misses);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("seq_tb done");
    $finish;
  end

  // A hung case must end the run without figures
  initial begin
    #2000000;
    $display("error: seq_tb ran past 2 ms of simulated time");
    $fatal(1);
  end

endmodule
