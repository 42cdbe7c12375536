`timescale 1ns/1ps

// charge balance on the integrating node, in fC (nA times us), and a comparator
// that answers a few ns after the strobe
module node_model (
  input  logic clk,
  input  logic clamp,
  input  logic dpm,
  input  logic strobe,
  output logic comp
);

  localparam real DAC_NA = 20.0;

  real iin_na = 0.0;
  real charge = 0.0;
  real last_edge = 0.0;
  logic was_clamped = 1'b1;
  logic was_dpm = 1'b0;

  initial comp = 1'b0;

  always @(clk) begin
    if (!was_clamped)
      charge = charge + (iin_na + (was_dpm ? -DAC_NA : DAC_NA)) * ($realtime - last_edge) * 1e-3;
    last_edge = $realtime;
    #1;
    was_clamped = clamp;
    was_dpm = dpm;
    if (clamp)
      charge = 0.0;
  end

  always @(posedge strobe) begin
    #4;
    comp = charge > 0.0;
  end

endmodule
