`timescale 1ns/1ps

module tb_reset;

  localparam int WAKE_CLOCKS = 160;

  logic clk = 1'b0;
  logic running_clock = 1'b1;
  logic rst_n;
  logic sleep;
  logic comp;
  logic pd, clamp, dpm, strobe, iref_en, valid, ready;
  logic [6:0] code;

  necia_model #(.WAKE_CLOCKS(WAKE_CLOCKS)) converter (.clk, .rst_n, .sleep, .iref_en, .code, .valid, .ready);

  // the control logic's pins into the analog blocks
  assign pd = converter.pd;
  assign clamp = converter.clamp;
  assign dpm = converter.dpm;
  assign strobe = converter.strobe;
  assign comp = converter.comp;

  always #500 if (running_clock) clk = ~clk;

  integer failures = 0;
  integer unknown_outputs = 0;
  logic checking = 1'b0;

  // every output is known at every sample once reset has been asserted
  // (icarus 13 gives $isunknown true on some known concatenations, so a reduction is used)
  always #50 if (checking && (^{pd, clamp, dpm, strobe, iref_en, code, valid, ready}) === 1'bx) begin
    unknown_outputs++;
    if (unknown_outputs <= 5)
      $display("unknown output at %0t: pd %b clamp %b dpm %b strobe %b iref_en %b code %b valid %b ready %b",
               $realtime, pd, clamp, dpm, strobe, iref_en, code, valid, ready);
  end

  task automatic fail(input string what);
    failures++;
    $display("%0t: %s", $realtime, what);
  endtask

  task automatic expect_asleep(input string when);
    if (pd !== 1'b1 || clamp !== 1'b1 || iref_en !== 1'b0 || strobe !== 1'b0 || dpm !== 1'b0)
      fail({when, ": analog not parked"});
    if (valid !== 1'b0 || ready !== 1'b0)
      fail({when, ": valid or ready still high"});
  endtask

  // rising edges from a release until pd falls, then until ready rises
  task automatic expect_wake(input string when);
    integer edges;
    edges = 0;
    while (pd === 1'b1 && edges < 10) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (edges < 2 || edges > 3)
      fail($sformatf("%s: pd fell after %0d edges", when, edges));
    if (clamp !== 1'b1 || iref_en !== 1'b1)
      fail({when, ": clamp open or reference off at release"});
    edges = 0;
    while (ready !== 1'b1 && edges < WAKE_CLOCKS + 10) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (edges != WAKE_CLOCKS)
      fail($sformatf("%s: ready after %0d edges", when, edges));
  endtask

  task automatic wait_valid(output logic [6:0] value);
    @(posedge valid);
    #10;
    value = code;
  endtask

  logic [6:0] reading;
  logic [6:0] held;
  integer phases [7] = '{0, 1, 250, 499, 500, 501, 999};

  initial begin
    rst_n = 1'b0;
    sleep = 1'b0;
    #1 checking = 1'b1;
    #4;
    expect_asleep("power-on reset");
    if (code !== 7'd0) fail("code not cleared by reset");

    // reset released at several phases of the clock
    foreach (phases[index]) begin
      @(posedge clk);
      #(phases[index]);
      rst_n = 1'b1;
      expect_wake($sformatf("reset release %0d ns after an edge", phases[index]));
      #3;
      rst_n = 1'b0;
      #2;
      expect_asleep("reset during wake");
    end
    @(posedge clk);
    #300 rst_n = 1'b1;
    expect_wake("reset release");

    // a reading survives sleep taken during its valid pulse, with the clock stopped
    converter.sensor_dc = 7.3e-9;
    wait_valid(reading);
    wait_valid(reading);
    #100 sleep = 1'b1;
    #2;
    expect_asleep("sleep during valid");
    if (code !== reading) fail("code lost at sleep");
    @(negedge clk);
    @(negedge clk);
    running_clock = 1'b0;
    #20000;
    expect_asleep("sleep with the clock stopped");
    if (code !== reading) fail("code lost with the clock stopped");

    // sleep released at several phases; the old code stands until the next valid
    running_clock = 1'b1;
    foreach (phases[index]) begin
      @(posedge clk);
      #(phases[index]);
      sleep = 1'b0;
      expect_wake($sformatf("sleep release %0d ns after an edge", phases[index]));
      if (code !== reading) fail("code changed before the next valid");
      #7 sleep = 1'b1;
      #2 expect_asleep("sleep during wake");
    end
    @(posedge clk);
    #700 sleep = 1'b0;
    expect_wake("sleep release");
    converter.sensor_dc = -11.1e-9;
    wait_valid(held);
    if (held !== 7'd28) fail($sformatf("first code after wake %0d, expected 28", held));

    // only rst_n clears the code
    sleep = 1'b1;
    #3;
    if (code !== held) fail("sleep cleared the code");
    rst_n = 1'b0;
    #3;
    if (code !== 7'd0) fail("reset did not clear the code");
    expect_asleep("reset during sleep");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
