  // pins of necia_ctrl, the clock and the failure count shared by the benches

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b0;
  logic comp;
  logic pd, clamp, dpm, strobe, iref_en, valid, ready;
  logic [6:0] code;

  necia_ctrl dut (.*);
  node_model node (.clk, .clamp, .dpm, .strobe, .comp);

  always #500 clk = ~clk;

  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("%0t ns: %s", $realtime / 1000.0, what);
  endtask
