// Reset test of the sequencer's RTL: PD must leave every output known at once (bench/seq.tcl)

`timescale 1ns/1ps

module seq_reset_tb;

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int  HELD_EDGES      = 5;

  logic CLK   = 1'b0;
  logic PD;
  logic ALIVE = 1'b0;
  logic EN1V0;
  logic EN, KICK, PRE, READY, EN1V0_ON;

  crabgap_seq dut (
    .CLK     (CLK),
    .PD      (PD),
    .ALIVE   (ALIVE),
    .EN1V0   (EN1V0),
    .EN      (EN),
    .KICK    (KICK),
    .PRE     (PRE),
    .READY   (READY),
    .EN1V0_ON(EN1V0_ON)
  );

  logic clock_run = 1'b0;

  initial begin
    forever begin
      #(CLOCK_PERIOD_NS / 2.0);
      CLK = clock_run ? ~CLK : 1'b0;
    end
  end

  int reset_x = 0;
  int cases   = 0;

  function automatic int unknown_outputs;
    int count;
    count = 0;
    if (EN !== 1'b0 && EN !== 1'b1) count++;
    if (KICK !== 1'b0 && KICK !== 1'b1) count++;
    if (PRE !== 1'b0 && PRE !== 1'b1) count++;
    if (READY !== 1'b0 && READY !== 1'b1) count++;
    if (EN1V0_ON !== 1'b0 && EN1V0_ON !== 1'b1) count++;
    return count;
  endfunction

  // PD rises now. Outputs are read one time step later and at each of the next clock
  // edges while PD is held, or after as long with the clock stopped.
  task automatic assert_pd(input string name, input string state, input int held_edges = HELD_EDGES);
    int now_x;
    int held_x;
    PD = 1'b1;
    #0.001;
    now_x = unknown_outputs();
    held_x = 0;
    repeat (held_edges) begin
      if (clock_run)
        @(posedge CLK);
      else
        #(CLOCK_PERIOD_NS);
      #0.001;
      held_x += unknown_outputs();
    end
    cases++;
    reset_x += now_x + held_x;
    $display("%-4s  %-22s before: %s; unknown outputs %0d at once, %0d while held",
             (now_x + held_x) ? "FAIL" : "pass", name, state, now_x, held_x);
  endtask

  function automatic string outputs;
    return $sformatf("EN %b KICK %b PRE %b READY %b EN1V0_ON %b", EN, KICK, PRE, READY, EN1V0_ON);
  endfunction

  // Every flop and the EN1V0 latch back to x, as at power-up
  task automatic scramble;
    force dut.en1v0_held = 1'bx;
    force dut.run_sync   = 'x;
    force dut.alive_sync = 'x;
    force dut.count      = 'x;
    force dut.KICK       = 1'bx;
    force dut.PRE        = 1'bx;
    force dut.READY      = 1'bx;
    #0.001;
    release dut.en1v0_held;
    release dut.run_sync;
    release dut.alive_sync;
    release dut.count;
    release dut.KICK;
    release dut.PRE;
    release dut.READY;
  endtask

  task automatic wake_to(input int edge_count);
    clock_run = 1'b1;
    @(posedge CLK);
    #37;
    PD = 1'b0;
    repeat (edge_count) @(posedge CLK);
    #20;
  endtask

  initial begin
    // Power-up: PD, EN1V0, every flop and both latches unknown, no clock
    PD = 1'bx;
    #20;
    assert_pd("power_up_no_clock", outputs());

    // Power-up with PD low and the clock running, so x reaches the gated clock too
    PD = 1'b0;
    scramble();
    clock_run = 1'b1;
    repeat (3) @(posedge CLK);
    #20;
    assert_pd("power_up_clock_running", outputs());

    // PD from x to 1 with the clock running
    PD = 1'bx;
    repeat (2) @(posedge CLK);
    #20;
    assert_pd("pd_unknown_then_high", outputs());

    // States reached in each phase of a wake, ALIVE and EN1V0 high throughout
    ALIVE = 1'b1;
    EN1V0 = 1'b1;
    wake_to(1);
    assert_pd("sync", outputs());

    wake_to(4);
    assert_pd("kick", outputs());

    wake_to(10);
    assert_pd("pre", outputs());

    wake_to(25);
    assert_pd("settle", outputs());

    wake_to(45);
    assert_pd("ready", outputs());

    // The same phases with every flop scrambled just before PD
    wake_to(4);
    scramble();
    assert_pd("kick_scrambled", outputs());

    wake_to(25);
    scramble();
    assert_pd("settle_scrambled", outputs());

    wake_to(45);
    scramble();
    assert_pd("ready_scrambled", outputs());

    // PD on a clock edge, and with the clock stopped high in a wake
    wake_to(20);
    @(posedge CLK);
    assert_pd("on_clock_edge", outputs());

    wake_to(30);
    @(posedge CLK);
    #10;
    clock_run = 1'b0;
    force CLK = 1'b1;
    assert_pd("clock_stopped_high", outputs());
    release CLK;

    // PD in the low phase of the clock, and PD held for 50 edges of a running clock
    wake_to(25);
    @(negedge CLK);
    #20;
    assert_pd("clock_low_phase", outputs());

    wake_to(45);
    assert_pd("held_clock_running", outputs(), 50);

    // EN1V0 unknown while running, so the latch takes x as PD rises
    wake_to(45);
    EN1V0 = 1'bx;
    #20;
    assert_pd("en1v0_unknown", outputs());
    EN1V0 = 1'b1;

    $display("reset cases %0d", cases);
    $display("reset_x = %0d", reset_x);
    $display("seq_reset_tb done");
    $finish;
  end

  initial begin
    #1000000;
    $display("error: seq_reset_tb ran past 1 ms of simulated time");
    $fatal(1);
  end

endmodule
