// The sequencer wakes the Crabgap reference and tells the chip when VREF is ready.
// PD resets every flop asynchronously and EN is PD inverted, so the analog blocks
// power down and wake without a clock. Once the released PD has passed two
// synchroniser flops, a counter gives KICK and then PRE, waits for the synchronised
// ALIVE and runs on to READY. sg13g2_lgcp_1 stops the clock of every flop while PD is
// high and once READY is set, since the chip's clock keeps running between frames. EN1V0
// is latched only while PD is high, so the second output is switched at a wake and never
// under a READY already given.

module crabgap_seq #(
  parameter int KICK_CYCLES = 4,
  parameter int PRE_CYCLES  = 8,
  parameter int READY_COUNT = 38
) (
  input  logic CLK,
  input  logic PD,
  input  logic ALIVE,
  input  logic EN1V0,
  output logic EN,
  output logic KICK,
  output logic PRE,
  output logic READY,
  output logic EN1V0_ON
);

  localparam int SETTLE_START = KICK_CYCLES + PRE_CYCLES;
  localparam int WIDTH        = $clog2(READY_COUNT + 1);

  logic             gated_clock;
  logic [1:0]       run_sync, alive_sync;
  logic [WIDTH-1:0] count, count_next;
  logic             kick_next, pre_next, ready_next;
  logic             en1v0_held;

  assign EN = ~PD;

  // Second output, taken while powered down (sg13g2_dlhq_1)
  always_latch begin
    if (PD)
      en1v0_held <= EN1V0;
  end

  assign EN1V0_ON = EN & en1v0_held;

  // No clock in power-down or after READY. PD resets every flop asynchronously, so none
  // needs a clock edge there; the gate's latch opens in the low phase after PD falls, so
  // the first rising edge that a free clock would give still reaches the synchronisers.
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clock),
    .CLK (CLK),
    .GATE(~(READY | PD))
  );

  // Next state
  always_comb begin
    count_next = count;
    if (run_sync[1] && !READY) begin
      // A drop of ALIVE while we settle sends the count back to SETTLE_START,
      // so READY never comes less than a full settling time after ALIVE.
      if (count >= WIDTH'(SETTLE_START) && !alive_sync[1])
        count_next = WIDTH'(SETTLE_START);
      else if (count < WIDTH'(READY_COUNT))
        count_next = count + 1'b1;
    end

    // KICK and PRE decode the count itself and the resolved run_sync[1], never the
    // first synchroniser flop, which may still be settling when they sample it.
    kick_next  = run_sync[1] && count < WIDTH'(KICK_CYCLES);
    pre_next   = run_sync[1] && count >= WIDTH'(KICK_CYCLES)
                             && count < WIDTH'(SETTLE_START);
    ready_next = READY || (count_next == WIDTH'(READY_COUNT) && alive_sync[1]);
  end

  // Registers. PD is released with no regard to CLK, and only the first flop of each
  // synchroniser can then have D unequal to its reset value, so nothing else goes metastable.
  always_ff @(posedge gated_clock or posedge PD) begin
    if (PD) begin
      run_sync   <= '0;
      alive_sync <= '0;
      count      <= '0;
      KICK       <= 1'b0;
      PRE        <= 1'b0;
      READY      <= 1'b0;
    end else begin
      run_sync   <= {run_sync[0], 1'b1};
      alive_sync <= {alive_sync[0], ALIVE};
      count      <= count_next;
      KICK       <= kick_next;
      PRE        <= pre_next;
      READY      <= ready_next;
    end
  end

endmodule
