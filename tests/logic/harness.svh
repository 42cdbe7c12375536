  // pins of necia_ctrl, the clock and the failure count shared by the benches

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b0;
  logic comp;
  logic pd, clamp, dpm, strobe, iref_en, valid, ready;
  logic [6:0] code;

  necia_model converter (.clk, .rst_n, .sleep, .iref_en, .code, .valid, .ready);

  // the control logic's pins into the analog blocks
  assign pd = converter.pd;
  assign clamp = converter.clamp;
  assign dpm = converter.dpm;
  assign strobe = converter.strobe;
  assign comp = converter.comp;

  always #500 clk = ~clk;

  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("%0t ns: %s", $realtime / 1000.0, what);
  endtask
