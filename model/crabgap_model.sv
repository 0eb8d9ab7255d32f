// Real-number model of the Crabgap macro around the sequencer's own RTL. VREF follows
// the bandgap's equations: VBE1 and dVBE of the npn pair over temperature, the two OTAs'
// offsets, the resistor ratios, the tap code, the buffer's offset and a line term. In a
// wake, ALIVE rises a delay after EN, PRE pulls VREF towards VDDA/2, and once PRE and
// KICK are low VREF settles on its DC value with the core's time constant. VREF1V0 is
// the tap voltage times the second buffer's gain and fine-tap factor plus its own offset,
// and runs only while the sequencer's EN1V0_ON is high.
//
// The fitted parameters default to zero, a dead macro, since bench/model.tcl writes them
// for each corner. VDDD is a pin only, and the sequencer is taken as powered.

`timescale 1ns/1ps

module crabgap_model #(
  // npn pair, temperatures in C
  parameter real T_REF_C        = 27.0,
  parameter real VBE1_REF       = 0.0,
  parameter real VBE1_SLOPE     = 0.0,
  parameter real VBE1_CURVATURE = 0.0,
  parameter real DVBE_FACTOR    = 0.0,
  parameter real DVBE_SLOPE     = 0.0,

  // OTA offsets, V, at T_REF_C, per C and per C squared
  parameter real OTA1_OFFSET           = 0.0,
  parameter real OTA1_OFFSET_SLOPE     = 0.0,
  parameter real OTA1_OFFSET_CURVATURE = 0.0,
  parameter real OTA2_OFFSET           = 0.0,
  parameter real OTA2_OFFSET_SLOPE     = 0.0,
  parameter real OTA2_OFFSET_CURVATURE = 0.0,

  // ladder, ratios at the nominal tap
  parameter real R3_R1    = 0.0,
  parameter real R3_R2    = 0.0,
  parameter real TAP_STEP = 0.0,

  // buffer and supply
  parameter real BUF_OFFSET           = 0.0,
  parameter real BUF_OFFSET_SLOPE     = 0.0,
  parameter real BUF_OFFSET_CURVATURE = 0.0,
  parameter real VDDA_REF             = 0.0,
  parameter real LINE                 = 0.0,

  // second output: gain at the nominal fine tap, relative step per code, offset
  parameter real GAIN1V0                 = 0.0,
  parameter real FINE_STEP               = 0.0,
  parameter real BUF1V0_OFFSET           = 0.0,
  parameter real BUF1V0_OFFSET_SLOPE     = 0.0,
  parameter real BUF1V0_OFFSET_CURVATURE = 0.0,

  // wake, ns
  parameter real ALIVE_DELAY_NS = 0.0,
  parameter real SETTLE_TAU_NS  = 0.0,
  parameter real PRE_TAU_NS     = 0.0,
  parameter real OFF_TAU_NS     = 0.0,
  parameter real STEP_NS        = 1.0
) (
  input  real        VDDA,
  input  real        VDDD,
  input  logic       PD,
  input  logic       CLK,
  input  logic [4:0] TRIM,
  input  logic       EN1V0,
  input  logic [2:0] TRIM1V0,
  input  real        TEMP_C,
  output real        VREF,
  output real        VREF1V0,
  output logic       READY
);

  localparam real BOLTZMANN        = 1.380649e-23;
  localparam real CHARGE           = 1.602176634e-19;
  localparam real ZERO_C           = 273.15;
  localparam real AREA_RATIO       = 8.0;
  localparam int  NOMINAL_TAP      = 16;
  localparam int  NOMINAL_FINE_TAP = 4;

  logic EN, KICK, PRE, ALIVE, EN1V0_ON;

  crabgap_seq sequencer (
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

  // Bandgap
  real kelvin, kelvin_ref, thermal_voltage, delta;
  real vbe1, dvbe, ota1_offset, ota2_offset, buf_offset, code_gain, vref_dc;
  real vtap, buf1v0_offset, gain1v0, vref1v0_dc;

  assign kelvin          = TEMP_C + ZERO_C;
  assign kelvin_ref      = T_REF_C + ZERO_C;
  assign thermal_voltage = BOLTZMANN * kelvin / CHARGE;
  assign delta           = TEMP_C - T_REF_C;

  assign vbe1 = VBE1_REF + VBE1_SLOPE * delta
              - VBE1_CURVATURE * thermal_voltage * $ln(kelvin / kelvin_ref);
  assign dvbe = (DVBE_FACTOR + DVBE_SLOPE * delta) * thermal_voltage * $ln(AREA_RATIO);

  assign ota1_offset = OTA1_OFFSET + OTA1_OFFSET_SLOPE * delta + OTA1_OFFSET_CURVATURE * delta * delta;
  assign ota2_offset = OTA2_OFFSET + OTA2_OFFSET_SLOPE * delta + OTA2_OFFSET_CURVATURE * delta * delta;
  assign buf_offset  = BUF_OFFSET + BUF_OFFSET_SLOPE * delta + BUF_OFFSET_CURVATURE * delta * delta;

  // PTAT current (dVBE + OTA1 offset)/R1 and CTAT current (VBE1 + OTA2 offset)/R2 in R3
  assign code_gain = 1.0 + TAP_STEP * (real'(TRIM) - real'(NOMINAL_TAP));
  assign vref_dc   = code_gain * (R3_R1 * (dvbe + ota1_offset) + R3_R2 * (vbe1 + ota2_offset))
                   + buf_offset + LINE * (VDDA - VDDA_REF);

  // Second output, from the tap ahead of the main buffer's offset
  assign vtap          = vref_dc - buf_offset;
  assign buf1v0_offset = BUF1V0_OFFSET + BUF1V0_OFFSET_SLOPE * delta
                       + BUF1V0_OFFSET_CURVATURE * delta * delta;
  assign gain1v0       = GAIN1V0 * (1.0 + FINE_STEP * (real'(TRIM1V0) - real'(NOMINAL_FINE_TAP)));
  assign vref1v0_dc    = gain1v0 * vtap + buf1v0_offset;

  // Wake
  realtime en_rise;

  initial begin
    en_rise = 0;
    ALIVE   = 1'b0;
    VREF    = 0.0;
    VREF1V0 = 0.0;
  end

  always @(posedge EN) en_rise = $realtime;

  // One step of a first-order approach towards target
  function automatic real approach(input real now, input real target, input real tau);
    if (tau <= 0.0)
      return target;
    return target + (now - target) * $exp(-STEP_NS / tau);
  endfunction

  always #(STEP_NS) begin
    ALIVE = EN === 1'b1 && $realtime - en_rise >= ALIVE_DELAY_NS;

    if (EN !== 1'b1)
      VREF = approach(VREF, 0.0, OFF_TAU_NS);
    else if (PRE)
      VREF = approach(VREF, VDDA / 2.0, PRE_TAU_NS);
    else if (ALIVE && !KICK)
      VREF = approach(VREF, vref_dc, SETTLE_TAU_NS);

    // No precharge here: the second buffer follows the tap up once the core runs.
    if (EN1V0_ON !== 1'b1)
      VREF1V0 = approach(VREF1V0, 0.0, OFF_TAU_NS);
    else if (ALIVE && !KICK)
      VREF1V0 = approach(VREF1V0, vref1v0_dc, SETTLE_TAU_NS);
  end

endmodule
