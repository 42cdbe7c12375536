`timescale 1ns/1ps

module tb_ramp;

  localparam real LSB_NA = 0.3125;
  localparam integer CONVERSIONS = 520;
  localparam real CONVERSION_NS = 952e3;

  // from 2 LSB below the range to 2 LSB above it, about a quarter LSB a conversion
  localparam real FIRST_CODE = -2.0;
  localparam real LAST_CODE = 130.0;

`include "harness.svh"

  real ramp_start = -1.0;

  function automatic real input_code(input real when);
    real position;
    position = FIRST_CODE + (LAST_CODE - FIRST_CODE) * (when - ramp_start) / (CONVERSIONS * CONVERSION_NS);
    return position;
  endfunction

  always @(posedge clk)
    if (ramp_start >= 0.0)
      converter.sensor_dc = (input_code($realtime) - 64.0) * LSB_NA * 1e-9;

  // every trial has exactly 128 slots, and dpm never moves while clamped
  integer slots = 0;

  always @(posedge clk) begin
    #2;
    if (clamp && dpm)
      fail("dpm high while clamped");
    if (ready && !clamp && !strobe)
      slots++;
  end

  always @(posedge strobe) begin
    if (slots != 0 && slots != 128)
      fail($sformatf("trial of %0d slots", slots));
    slots = 0;
  end

  // each code against the input at its conversion's centre, which lies
  // 473 us before valid
  integer seen [0:127];
  integer previous = -1;
  integer conversions = 0;
  integer missing = 0;
  real centre;
  real error;
  real worst = 0.0;

  initial begin
    foreach (seen[index]) seen[index] = 0;
    #2300 rst_n = 1'b1;
    @(posedge ready);
    ramp_start = $realtime;
    repeat (CONVERSIONS) begin
      @(posedge valid);
      #10;
      conversions++;
      seen[code]++;
      if (previous >= 0 && code < previous)
        fail($sformatf("code fell from %0d to %0d on a rising ramp", previous, code));
      previous = code;
      centre = input_code($realtime - 10.0 - 473e3);
      if (centre < 0.0) centre = 0.0;
      if (centre > 127.99) centre = 127.99;
      error = code + 0.5 - centre;
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
      if (error > 1.0)
        fail($sformatf("code %0d for an input of %0.3f LSB at the conversion centre", code, centre));
    end
    foreach (seen[index])
      if (seen[index] == 0) begin
        missing++;
        fail($sformatf("code %0d never seen", index));
      end
    $display("ramp: %0d conversions, %0d codes missing, worst error %0.2f LSB", conversions, missing, worst);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
