// Testbench of crabgap_model for the model bench and the records, with the parameters
// that bench/model.tcl writes for one corner

`timescale 1ns/1ps

`include "crabgap_model_params.svh"

module crabgap_model_tb;

  real        vdda = 1.2;
  real        vddd = 1.2;
  real        temp_c = 27.0;
  logic       pd;
  logic       clk = 1'b0;
  logic [4:0] trim = 5'd16;
  logic       en1v0 = 1'b0;
  logic [2:0] trim1v0 = 3'd4;
  real        vref;
  real        vref1v0;
  logic       ready;

  crabgap_model #(`CRABGAP_MODEL_PARAMS) dut (
    .VDDA   (vdda),
    .VDDD   (vddd),
    .PD     (pd),
    .CLK    (clk),
    .TRIM   (trim),
    .EN1V0  (en1v0),
    .TRIM1V0(trim1v0),
    .TEMP_C (temp_c),
    .VREF   (vref),
    .VREF1V0(vref1v0),
    .READY  (ready)
  );

  // PD rises at time zero, as it does while the supplies ramp. The sequencer's flops reset on
  // that edge, and with the clock gated in power-down nothing else resets them. #0 lets every
  // flop wait on the edge first.
  initial #0 pd = 1'b1;

  // 10 MHz, first rising edge at 24 ns as in the wake bench
  initial begin
    #24;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  string points_file;
  int    channel, count, code, index;
  real   point_temp, point_vdda, settle_ns, ready_at;

  initial begin
    if (!$value$plusargs("vdda=%f", vdda))
      vdda = 1.2;
    vddd = vdda;
    if (!$value$plusargs("temp=%f", temp_c))
      temp_c = 27.0;

    // settled within 1e-9 of a step before a point is read
    settle_ns = 21.0 * (dut.SETTLE_TAU_NS + dut.PRE_TAU_NS) + 100.0;

    // one wake with both outputs on, then the settled VREF and VREF1V0 at each line of the
    // file: temperature, VDDA, code
    if ($value$plusargs("points=%s", points_file)) begin
      channel = $fopen(points_file, "r");
      if (channel == 0) begin
        $display("error: cannot read %s", points_file);
        $finish;
      end
      en1v0 = 1'b1;
      #1001 pd = 1'b0;
      wait (ready === 1'b1);
      index = 0;
      forever begin
        count = $fscanf(channel, "%f %f %d\n", point_temp, point_vdda, code);
        if (count != 3)
          break;
        temp_c = point_temp;
        vdda   = point_vdda;
        trim   = code[4:0];
        #(settle_ns);
        $display("vref %0d %.6f %.4f %0d %.9f", index, temp_c, vdda, trim, vref);
        $display("vref1v0 %0d %.9f", index, vref1v0);
        index++;
      end
      $fclose(channel);
      $display("points %0d", index);
      $finish;
    end

    // two wakes with PD as in bench/wake.sp
    if ($test$plusargs("wake")) begin
      fork
        begin
          #1001 pd = 1'b0;
          #6000 pd = 1'b1;
          #1000 pd = 1'b0;
        end
        begin
          repeat (1400) begin
            $display("wave %.1f %.9f %0d", $realtime, vref, ready);
            #10;
          end
        end
      join
      $finish;
    end

    $display("error: neither +points nor +wake given");
    $finish;
  end

endmodule
