`timescale 1ns/1ps

// codes of the model as a host reads them, one a conversion, for a dc level,
// a sine or a slow ramp, or one a reading for a ramp read with sleep between readings
module model_record;

  localparam real CONVERSION_NS = 952e3;
  localparam real LSB = 0.3125e-9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b0;
  logic iref_en, valid, ready;
  logic [6:0] code;

  necia_model converter (.*);

  always #500 clk = ~clk;

  // record settings
  string mode = "dc";
  string output_path = "record.txt";
  integer conversions = 1;
  integer skip = 0;
  real level = 0.0;
  real amplitude = 18e-9;
  real cycles = 29.0;
  real ramp_from = -20.5e-9;
  real ramp_to = 20.5e-9;

  // single shot: a reading every READING_NS, asleep from its code to the next reading
  localparam real READING_NS = 1500e3;
  localparam int READING_CLOCKS = 1300;

  // valid pulses seen since the last sample
  integer valids = 0;

  always @(posedge clk)
    if (valid) valids++;

  integer file;
  integer lost = 0;
  real sample_rate;
  real record_start;

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", output_path));
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("level=%g", level));
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("cycles=%g", cycles));
    if (mode != "dc" && mode != "sine" && mode != "ramp" && mode != "single")
      $fatal(1, "record: unknown mode %s", mode);
    if (conversions < 1 || skip < 0)
      $fatal(1, "record: bad conversion count");
    sample_rate = 1e9 / CONVERSION_NS;

    if (mode == "dc") converter.sensor_dc = level;
    if (mode == "ramp" || mode == "single") converter.sensor_dc = ramp_from;
    if (mode == "sine") begin
      converter.sensor_amplitude = amplitude;
      converter.sensor_frequency = cycles * sample_rate / conversions;
    end

    file = $fopen(output_path, "w");
    if (file == 0)
      $fatal(1, "record: cannot write %s", output_path);
    $fwrite(file, "# mode = %s\n# conversions = %0d\n# skip = %0d\n", mode, conversions, skip);
    $fwrite(file, "# sample_rate_hz = %.6f\n", sample_rate);
    if (mode == "sine")
      $fwrite(file, "# frequency_hz = %.6f\n# amplitude_a = %g\n", converter.sensor_frequency, amplitude);

    #2300 rst_n = 1'b1;

    if (mode == "single") begin
      single_shot();
      $finish;
    end

    // the first valid fixes the phase of every later sample, 2 us after valid,
    // and each sample counts the valid pulses since the one before
    @(posedge valid);
    #2000;
    if (skip > 0) begin
      repeat (skip - 1) #(CONVERSION_NS);
      valids = 0;
      #(CONVERSION_NS);
    end

    record_start = $realtime * 1e-9;
    if (mode == "ramp") begin
      converter.ramp_start = record_start;
      converter.sensor_ramp = (ramp_to - ramp_from) / (conversions * CONVERSION_NS * 1e-9);
    end

    for (int index = 0; index < conversions; index++) begin
      if (valids == 0) lost++;
      $fwrite(file, "%0d %.6f %0d %0d\n", index,
              converter.sensor_current($realtime * 1e-9 - 479e-6) * 1e9, code, valids == 0);
      valids = 0;
      if (index < conversions - 1)
        #(CONVERSION_NS);
    end

    $fwrite(file, "# residue_v = %.6e\n", converter.difference);
    $fwrite(file, "# lost = %0d\n", lost);
    $fclose(file);
    $display("record: %0d conversions, %0d lost", conversions, lost);
    $finish;
  end

  // Each reading wakes the converter, takes the first code after wake-up, 2 us after its
  // valid, and sleeps until the next reading starts. A reading whose valid never comes is lost
  task automatic single_shot();
    real start;
    integer waited;
    start = $realtime;
    converter.ramp_start = start * 1e-9;
    converter.sensor_ramp = (ramp_to - ramp_from) / (conversions * READING_NS * 1e-9);
    for (int index = 0; index < conversions; index++) begin
      sleep = 1'b0;
      waited = 0;
      while (!valid && waited < READING_CLOCKS) begin
        @(posedge clk);
        waited++;
      end
      if (waited >= READING_CLOCKS) lost++;
      #2000;
      $fwrite(file, "%0d %.6f %0d %0d\n", index,
              converter.sensor_current($realtime * 1e-9 - 479e-6) * 1e9, code, waited >= READING_CLOCKS);
      sleep = 1'b1;
      #(start + (index + 1) * READING_NS - $realtime);
    end
    $fwrite(file, "# lost = %0d\n", lost);
    $fclose(file);
    $display("record: %0d readings, %0d lost", conversions, lost);
  endtask

endmodule
