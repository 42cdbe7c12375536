`timescale 1ns/1ps

// reference for the search, trial by trial, in integers of 1/16 LSB
module search_model;

  localparam integer FULL = 2048;
  localparam integer WINDOW = 128;

  integer low, high, slope;
  integer trial;
  integer primed;
  integer above, below;
  integer history [0:5];
  integer binary_conversions;
  integer predicted_conversions;
  integer fallbacks;
  integer current_binary;

  function automatic integer floor_shift(input integer value, input integer bits);
    integer divisor;
    divisor = 1 << bits;
    if (value >= 0)
      floor_shift = value / divisor;
    else
      floor_shift = -((-value + divisor - 1) / divisor);
  endfunction

  task automatic wake;
    primed = 0;
    trial = 0;
    binary_conversions = 0;
    predicted_conversions = 0;
    fallbacks = 0;
    for (int index = 0; index < 6; index++)
      history[index] = 0;
  endtask

  task automatic start_conversion;
    integer centre_sum, slope_sum, predicted;
    above = 1;
    below = 1;
    current_binary = !primed;
    if (!primed) begin
      low = 0;
      high = FULL;
      slope = 0;
      binary_conversions++;
    end else begin
      centre_sum = 96 * history[0] + 19 * history[1] - 25 * history[2]
                 - 39 * history[3] - 19 * history[4] + 32 * history[5];
      slope_sum = 19 * history[0] - 6 * history[1] - 15 * history[2]
                - 10 * history[3] + 12 * history[4];
      predicted = floor_shift(centre_sum, 2) + 8;
      slope = floor_shift(slope_sum + 4, 3);
      low = predicted - WINDOW;
      high = predicted + WINDOW;
      if (low < 0) begin
        low = 0;
        high = 2 * WINDOW;
      end else if (high > FULL) begin
        low = FULL - 2 * WINDOW;
        high = FULL;
      end
      predicted_conversions++;
    end
    trial = 0;
  endtask

  function automatic integer shift_of(input integer index);
    shift_of = slope * (index - 3);
  endfunction

  function automatic integer trial_code;
    integer value;
    value = floor_shift((low + high) / 2 + shift_of(trial) + 8, 4);
    if (value < 1) value = 1;
    if (value > 127) value = 127;
    trial_code = value;
  endfunction

  // one decision; after the seventh returns the code, or LOST when the
  // input left the window, and otherwise NONE
  localparam integer NONE = -1;
  localparam integer LOST = -2;

  task automatic decide(input integer node_above, output integer result);
    integer threshold;
    threshold = 16 * trial_code() - shift_of(trial);
    if (threshold > low && threshold < high) begin
      if (node_above) low = threshold;
      else high = threshold;
    end
    above = above && node_above;
    below = below && !node_above;
    result = NONE;
    if (trial == 6) begin
      result = ((low + high) / 2) / 16;
      if (primed && ((above && high != FULL) || (below && low != 0))) begin
        fallbacks++;
        primed = 0;
        result = LOST;
      end else if (!primed) begin
        for (int index = 0; index < 6; index++)
          history[index] = result;
        primed = 1;
      end else begin
        for (int index = 5; index > 0; index--)
          history[index] = history[index - 1];
        history[0] = result;
      end
    end else
      trial++;
  endtask

endmodule
