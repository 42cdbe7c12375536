`timescale 1ns/1ps

module tb_search;

  localparam real LSB_NA = 0.3125;
  localparam real PI = 3.14159265358979;

`include "harness.svh"

  search_model model ();

  // input as a code, and its sine
  real sine_amplitude_na = 0.0;
  real sine_hz = 0.0;
  real sine_start = 0.0;

  function automatic real sine_at(input real when);
    return sine_amplitude_na * $sin(2.0 * PI * sine_hz * (when - sine_start) * 1e-9);
  endfunction

  always @(posedge clk)
    if (sine_hz != 0.0)
      converter.sensor_dc = sine_at($realtime) * 1e-9;

  // each trial's ddpm sequence, read back as the trial code it carries
  integer slots = 0;
  integer ones = 0;

  always @(posedge clk) begin
    #2;
    if (clamp && dpm)
      fail("dpm high while clamped");
    if (ready && !clamp && !strobe) begin
      slots++;
      ones += dpm;
    end
  end

  // every trial against the reference; the decision is the comparator's answer
  // as the logic takes it, on the falling edge after the strobe
  integer expected_code = -1;
  real conversion_start = 0.0;
  real expected_centre = 0.0;
  integer expected_binary = 0;
  logic settled_check = 1'b0;

  integer lost = 0;

  always @(posedge strobe) begin : trial_end
    integer result;
    logic [6:0] held;
    real started;
    started = $realtime;
    if (slots == 0) begin
      model.wake();
      model.start_conversion();
      conversion_start = started;
    end else if (slots != 128) begin
      fail($sformatf("trial of %0d slots", slots));
    end else begin
      if (ones != model.trial_code())
        fail($sformatf("trial %0d carries code %0d, reference %0d", model.trial, ones, model.trial_code()));
      @(negedge clk);
      model.decide(comp, result);
      if (result != model.NONE) begin
        if (result == model.LOST) begin
          lost++;
          held = code;
          #2000;
          if (code !== held)
            fail("code changed after a conversion that lost the input");
        end else begin
          expected_code = result;
          expected_centre = conversion_start + 480e3;
          expected_binary = model.current_binary;
        end
        model.start_conversion();
        conversion_start = started;
      end
    end
    slots = 0;
    ones = 0;
  end

  // codes against the reference
  integer conversions = 0;
  integer last_code;
  real last_centre;
  integer last_binary;

  always @(posedge valid) begin
    #10;
    conversions++;
    if (expected_code < 0)
      fail("valid with no conversion behind it");
    else if (code !== 7'(expected_code))
      fail($sformatf("code %0d, reference %0d", code, expected_code));
    last_code = code;
    last_centre = expected_centre;
    last_binary = expected_binary;
    expected_code = -1;
  end

  task automatic next_code(output integer value);
    @(posedge valid);
    #20;
    value = code;
  endtask

  // a dc input, held for a number of conversions; the last must be the binary code
  task automatic hold_dc(input real current_na, input integer count, input string what);
    integer value;
    integer ideal;
    converter.sensor_dc = current_na * 1e-9;
    ideal = $floor(64.0 + current_na / LSB_NA);
    if (ideal < 0) ideal = 0;
    if (ideal > 127) ideal = 127;
    repeat (count) next_code(value);
    if (value != ideal)
      fail($sformatf("%s: code %0d at %0.3f nA, binary code %0d", what, value, current_na, ideal));
  endtask

  integer value;
  integer fallbacks_before;
  integer binary_before;
  integer predicted_before;
  integer worst;
  real error;
  real worst_error;

  initial begin
    #2300 rst_n = 1'b1;
    @(posedge ready);

    // first conversion after wake-up is binary and exact
    converter.sensor_dc = 15.1e-9;
    next_code(value);
    if (value != 112 || !last_binary)
      fail($sformatf("first conversion gave %0d, binary %0d", value, last_binary));

    // repeated conversions of one current stay on one code
    repeat (6) begin
      next_code(value);
      if (value != 112) fail($sformatf("repeated conversion at 15.1 nA gave %0d", value));
    end
    if (model.predicted_conversions < 6)
      fail("no predictive conversions at dc");

    // a large step leaves the window: one conversion falls back, then binary
    fallbacks_before = model.fallbacks;
    binary_before = model.binary_conversions;
    hold_dc(-14.9, 4, "after a step down");
    if (model.fallbacks != fallbacks_before + 1 || model.binary_conversions != binary_before + 1)
      fail("step down did not fall back to one binary conversion");
    fallbacks_before = model.fallbacks;
    hold_dc(12.34, 4, "after a step up");
    if (model.fallbacks != fallbacks_before + 1)
      fail("step up did not fall back");

    // a small step stays in the window and converges to the binary code
    fallbacks_before = model.fallbacks;
    hold_dc(13.0, 8, "after a small step");
    hold_dc(12.1, 8, "after a small step down");
    if (model.fallbacks != fallbacks_before)
      fail("small step fell back");

    // full-scale steps: the conversion that lost the input gives no code, and
    // the first code after the step is already the binary one
    fallbacks_before = model.fallbacks;
    converter.sensor_dc = -19.9e-9;
    next_code(value);
    if (value != 0) fail($sformatf("first code after a full-scale step down %0d, not 0", value));
    converter.sensor_dc = 19.9e-9;
    next_code(value);
    if (value != 127) fail($sformatf("first code after a full-scale step up %0d, not 127", value));
    if (model.fallbacks != fallbacks_before + 2)
      fail("full-scale steps did not fall back twice");

    // 30 Hz sine at 90 % of full scale
    sine_start = $realtime;
    sine_amplitude_na = 18.0;
    sine_hz = 30.0;
    repeat (15) next_code(value);
    fallbacks_before = model.fallbacks;
    predicted_before = model.predicted_conversions;
    worst_error = 0.0;
    repeat (140) begin
      next_code(value);
      error = value + 0.5 - (64.0 + sine_at(last_centre) / LSB_NA);
      if (error < 0.0) error = -error;
      if (error > worst_error) worst_error = error;
    end
    if (worst_error > 1.5)
      fail($sformatf("sine: code off the input at its centre by %0.2f LSB", worst_error));
    if (model.fallbacks != fallbacks_before || model.predicted_conversions != predicted_before + 140)
      fail("sine: search left the predictive mode");
    $display("sine: worst error %0.2f LSB against the input at the conversion centre", worst_error);
    sine_hz = 0.0;

    // over range at both ends
    hold_dc(25.0, 4, "above full scale");
    hold_dc(-25.0, 4, "below full scale");
    hold_dc(0.1, 4, "back at mid-scale");

    if (lost != model.fallbacks)
      fail($sformatf("%0d conversions lost the input, %0d fell back", lost, model.fallbacks));
    $display("conversions: %0d, binary %0d, predictive %0d, fallbacks %0d", conversions,
             model.binary_conversions, model.predicted_conversions, model.fallbacks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #400e6;
    fail("timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
