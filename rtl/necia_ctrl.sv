`timescale 1ns/1ps

module necia_ctrl #(
  parameter int WAKE_CLOCKS = 160
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       comp,
  output logic       pd,
  output logic       clamp,
  output logic       dpm,
  output logic       strobe,
  output logic       iref_en,
  output logic [6:0] code,
  output logic       valid,
  output logic       ready
);

  localparam int TRIAL_CLOCKS = 136;
  localparam int RESET_CLOCKS = 8;
  localparam int TRIALS = 7;
  localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 1);

  // search arithmetic in sixteenths of an LSB
  localparam int FRACTION = 4;
  localparam int FULL_RANGE = 128 << FRACTION;
  localparam int WINDOW = 8 << FRACTION;
  localparam logic signed [12:0] HALF_LSB = 13'sd8;

  // reset and wake synchronisers
  // sleep and rst_n assert pd at once, without a clock; release takes two edges
  logic halt;
  logic [1:0] reset_sync;
  logic [1:0] awake_sync;
  logic cleared;

  assign halt = sleep | ~rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge clk or posedge halt)
    if (halt) awake_sync <= 2'b00;
    else      awake_sync <= {awake_sync[0], 1'b1};

  assign cleared = ~reset_sync[1];
  assign pd = ~awake_sync[1];
  assign iref_en = awake_sync[1];

  // sequencer
  logic                 running;
  logic [WAKE_BITS-1:0] wake_count;
  logic [7:0]           cycle;
  logic [2:0]           trial;
  logic                 running_next;
  logic [7:0]           cycle_next;

  always_comb begin
    running_next = running || (wake_count == WAKE_BITS'(WAKE_CLOCKS - 1));
    if (!running)
      cycle_next = '0;
    else if (cycle == 8'(TRIAL_CLOCKS - 1))
      cycle_next = '0;
    else
      cycle_next = cycle + 8'd1;
  end

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      running    <= 1'b0;
      wake_count <= '0;
      cycle      <= '0;
      trial      <= '0;
      ready      <= 1'b0;
    end else begin
      running <= running_next;
      ready   <= running_next;
      cycle   <= cycle_next;
      if (!running)
        wake_count <= wake_count + 1'b1;
      if (running && cycle == 8'(TRIAL_CLOCKS - 1))
        trial <= (trial == 3'(TRIALS - 1)) ? 3'd0 : trial + 3'd1;
    end

  // decision, taken on the falling edge of clock 0, never on the strobe edge
  logic decision;

  always_ff @(negedge clk or posedge pd)
    if (pd)
      decision <= 1'b0;
    else if (running && cycle == 8'd0)
      decision <= comp;

  // search steps: a decision on the edge that ends clock 0 of every trial; in
  // the first trial of a conversion, the fit on the edges that end clocks 0 to 6
  // and the new interval on the edge that ends clock 7
  localparam int FIT_PLANES = 7;

  logic decide, finished, fitting, start_search;
  logic have_previous;

  assign decide       = running && cycle == 8'd0 && have_previous;
  assign finished     = decide && trial == 3'd0;
  assign fitting      = running && trial == 3'd0 && cycle < 8'(FIT_PLANES);
  assign start_search = running && trial == 3'd0 && cycle == 8'(FIT_PLANES);

  // search state: an interval on the input at the conversion's centre, the
  // input's slope per trial, and that slope times the trial's distance from
  // the centre; the shift carries the half LSB that rounds the trial code
  logic        [11:0] low, high;
  logic signed [10:0] slope;
  logic signed [12:0] shift;
  logic               primed;
  logic               all_above, all_below;
  logic         [6:0] history [6];

  // trial code and its threshold on the centre value
  logic        [11:0] midpoint;
  logic signed [13:0] level;
  logic signed  [9:0] rounded;
  logic         [6:0] trial_code;
  logic signed [13:0] threshold;

  assign midpoint = 12'((13'(low) + 13'(high)) >> 1);
  assign level = $signed({2'b0, midpoint}) + 14'(shift);
  assign rounded = 10'(level >>> FRACTION);
  assign trial_code = (rounded < 10'sd1)   ? 7'd1 :
                      (rounded > 10'sd127) ? 7'd127 : rounded[6:0];
  assign threshold = $signed({3'b0, trial_code, 4'b1000}) - 14'(shift);

  // decision: a threshold inside the interval replaces one of its ends
  logic        cuts;
  logic [11:0] low_next, high_next;
  logic [6:0]  settled;
  logic        one_way, at_range_end, lost, accepted;

  assign cuts = threshold > $signed({2'b0, low}) && threshold < $signed({2'b0, high});
  assign low_next = (cuts && decision) ? threshold[11:0] : low;
  assign high_next = (cuts && !decision) ? threshold[11:0] : high;
  assign settled = 7'((13'(low_next) + 13'(high_next)) >> (FRACTION + 1));

  // seven decisions the same way end at the window's edge, which is a code
  // only at an end of the range; otherwise the input has left the window,
  // the code is dropped and the next conversion is a binary search
  assign one_way = (all_above && decision) || (all_below && !decision);
  assign at_range_end = (all_above && decision && high == 12'(FULL_RANGE))
                     || (all_below && !decision && low == 12'd0);
  assign lost = primed && one_way && !at_range_end;
  assign accepted = finished && !lost;

  // prediction from a quadratic fit of the last six codes, each taken as the
  // middle of its LSB; the coefficients are exact for any quadratic input.
  // The sums are formed one bit plane of the codes at a time, from the top,
  // and the plane of the first edge takes the new code before it is stored.
  logic         [2:0] plane;
  logic         [5:0] plane_bits;
  logic signed  [8:0] centre_part;
  logic signed  [5:0] slope_part;
  logic signed [16:0] centre_sum;
  logic signed [12:0] slope_sum;

  assign plane = 3'(FIT_PLANES - 1) - cycle[2:0];

  always_comb
    for (int index = 0; index < 6; index++)
      if (cycle != 8'd0)
        plane_bits[index] = history[index][plane];
      else if (primed && index > 0)
        plane_bits[index] = history[index - 1][plane];
      else
        plane_bits[index] = settled[plane];

  assign centre_part = (plane_bits[0] ? 9'sd96 : 9'sd0) + (plane_bits[1] ? 9'sd19 : 9'sd0)
                     - (plane_bits[2] ? 9'sd25 : 9'sd0) - (plane_bits[3] ? 9'sd39 : 9'sd0)
                     - (plane_bits[4] ? 9'sd19 : 9'sd0) + (plane_bits[5] ? 9'sd32 : 9'sd0);
  assign slope_part  = (plane_bits[0] ? 6'sd19 : 6'sd0) - (plane_bits[1] ? 6'sd6 : 6'sd0)
                     - (plane_bits[2] ? 6'sd15 : 6'sd0) - (plane_bits[3] ? 6'sd10 : 6'sd0)
                     + (plane_bits[4] ? 6'sd12 : 6'sd0);

  // new interval: the predicted centre with the window around it, kept in range
  logic signed [14:0] predicted;
  logic signed [10:0] slope_estimate;

  assign predicted = 15'(centre_sum >>> 2) + 15'sd8;
  assign slope_estimate = 11'((slope_sum + 13'sd4) >>> 3);

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      have_previous <= 1'b0;
      low           <= '0;
      high          <= 12'(FULL_RANGE);
      slope         <= '0;
      shift         <= HALF_LSB;
      primed        <= 1'b0;
      all_above     <= 1'b1;
      all_below     <= 1'b1;
      centre_sum    <= '0;
      slope_sum     <= '0;
      valid         <= 1'b0;
      for (int index = 0; index < 6; index++)
        history[index] <= '0;
    end else begin
      valid <= accepted;

      if (decide) begin
        low       <= low_next;
        high      <= high_next;
        shift     <= shift + 13'(slope);
        all_above <= all_above && decision;
        all_below <= all_below && !decision;
      end

      if (finished) begin
        primed <= !lost;
        history[0] <= settled;
        for (int index = 1; index < 6; index++)
          history[index] <= primed ? history[index - 1] : settled;
      end

      if (fitting) begin
        centre_sum <= (cycle == 8'd0 ? 17'sd0 : centre_sum <<< 1) + 17'(centre_part);
        slope_sum  <= (cycle == 8'd0 ? 13'sd0 : slope_sum <<< 1) + 13'(slope_part);
      end

      if (start_search) begin
        have_previous <= 1'b1;
        all_above     <= 1'b1;
        all_below     <= 1'b1;
        if (!primed) begin
          low   <= '0;
          high  <= 12'(FULL_RANGE);
          slope <= '0;
          shift <= HALF_LSB;
        end else begin
          slope <= slope_estimate;
          shift <= HALF_LSB - 13'sd3 * 13'(slope_estimate);
          if (predicted < 15'(WINDOW)) begin
            low  <= '0;
            high <= 12'(2 * WINDOW);
          end else if (predicted > 15'(FULL_RANGE - WINDOW)) begin
            low  <= 12'(FULL_RANGE - 2 * WINDOW);
            high <= 12'(FULL_RANGE);
          end else begin
            low  <= 12'(predicted - 15'(WINDOW));
            high <= 12'(predicted + 15'(WINDOW));
          end
        end
      end
    end

  // code is held through sleep; only rst_n clears it
  always_ff @(posedge clk or posedge cleared)
    if (cleared)
      code <= '0;
    else if (accepted)
      code <= settled;

  // ddpm slot rule: slot n carries bit 6 - tz(n), slot 0 carries 0
  function automatic logic slot_bit(input logic [6:0] slot, input logic [6:0] value);
    logic chosen;
    logic found;
    chosen = 1'b0;
    found = 1'b0;
    for (int position = 0; position < 7; position++)
      if (!found && slot[position]) begin
        chosen = value[6 - position];
        found = 1'b1;
      end
    return chosen;
  endfunction

  // output timing: pairs of rising and falling edge registers, one input of a gate
  // changing at a time, so clamp, strobe and dpm are free of glitches
  logic clamp_rise, clamp_fall;
  logic strobe_rise, strobe_fall;
  logic dpm_rise;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      clamp_rise  <= 1'b1;
      strobe_rise <= 1'b0;
      dpm_rise    <= 1'b0;
    end else begin
      clamp_rise  <= !running_next || cycle_next < 8'(RESET_CLOCKS);
      strobe_rise <= running_next && cycle_next == 8'd0;
      if (cycle_next >= 8'(RESET_CLOCKS))
        dpm_rise <= slot_bit(7'(cycle_next - 8'(RESET_CLOCKS)), trial_code);
      else if (cycle_next != 8'd0)
        dpm_rise <= 1'b0;
    end

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      clamp_fall  <= 1'b1;
      strobe_fall <= 1'b0;
    end else begin
      clamp_fall  <= !running || cycle < 8'(RESET_CLOCKS);
      strobe_fall <= strobe_rise;
    end

  assign clamp  = pd | (clamp_rise & clamp_fall);
  assign strobe = strobe_rise & ~strobe_fall;
  assign dpm    = dpm_rise & ~clamp_fall;

endmodule
