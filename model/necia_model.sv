`timescale 1ns/1ps

module necia_model #(
  parameter int WAKE_CLOCKS = 160
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  output logic       iref_en,
  output logic [6:0] code,
  output logic       valid,
  output logic       ready
);

  logic comp, pd, clamp, dpm, strobe;

  necia_ctrl #(.WAKE_CLOCKS(WAKE_CLOCKS)) ctrl (
    .clk, .rst_n, .sleep, .comp, .pd, .clamp, .dpm, .strobe, .iref_en, .code, .valid, .ready
  );

  // sensor current in A: a level, a sine and a ramp that starts at ramp_start (s)
  real sensor_dc = 0.0;
  real sensor_amplitude = 0.0;
  real sensor_frequency = 0.0;
  real sensor_phase = 0.0;
  real sensor_ramp = 0.0;
  real ramp_start = 0.0;

  function automatic real sensor_current(input real when);
    real current;
    current = sensor_dc + sensor_amplitude * $sin(2.0 * 3.14159265358979 * sensor_frequency * when + sensor_phase);
    if (when > ramp_start)
      current = current + sensor_ramp * (when - ramp_start);
    return current;
  endfunction

  // block parameters, read from the file named by +params
  localparam int PARAMETERS = 22;
  string names [PARAMETERS] = '{
    "vdd", "v_return", "r_sensor", "c_node", "c_hold", "i_up", "i_down", "slope_up", "slope_down",
    "leak_node", "leak_hold", "q0_rise", "csw_rise", "q0_fall", "csw_fall", "vos", "noise_rms",
    "v_div", "r_th", "r_th_clamp", "c_mid", "r_on"
  };
  real values [PARAMETERS];

  real vdd, v_return, r_sensor, c_node, c_hold, i_up, i_down, slope_up, slope_down;
  real leak_node, leak_hold, q0_rise, csw_rise, q0_fall, csw_fall, vos, noise_rms;
  real v_div, r_th, r_th_clamp, c_mid, r_on;

  task automatic read_parameters(input string path);
    integer file, count, index;
    integer found [PARAMETERS];
    string line, name, rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model parameters: cannot open %s", path);
    foreach (found[index]) found[index] = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s = %g%s", name, value, rest);
      if (count != 2)
        $fatal(1, "model parameters: unparsed line in %s: %s", path, line);
      index = -1;
      for (int position = 0; position < PARAMETERS; position++)
        if (names[position] == name) index = position;
      if (index < 0)
        $fatal(1, "model parameters: unknown name %s", name);
      if (found[index] != 0)
        $fatal(1, "model parameters: %s given twice", name);
      if (value != value || value > 1e30 || value < -1e30)
        $fatal(1, "model parameters: %s is not finite", name);
      found[index] = 1;
      values[index] = value;
    end
    $fclose(file);
    foreach (found[index])
      if (found[index] == 0)
        $fatal(1, "model parameters: %s missing from %s", names[index], path);
    vdd = values[0];
    v_return = values[1];
    r_sensor = values[2];
    c_node = values[3];
    c_hold = values[4];
    i_up = values[5];
    i_down = values[6];
    slope_up = values[7];
    slope_down = values[8];
    leak_node = values[9];
    leak_hold = values[10];
    q0_rise = values[11];
    csw_rise = values[12];
    q0_fall = values[13];
    csw_fall = values[14];
    vos = values[15];
    noise_rms = values[16];
    v_div = values[17];
    r_th = values[18];
    r_th_clamp = values[19];
    c_mid = values[20];
    r_on = values[21];
    if (c_node <= 0.0 || c_hold <= 0.0 || c_mid <= 0.0 || r_th <= 0.0 || r_th_clamp <= 0.0 || r_on <= 0.0
        || r_sensor <= 0.0)
      $fatal(1, "model parameters: capacitances and resistances must be positive");
  endtask

  // comparator noise from a fixed seed
  integer seed = 1;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model parameters: no +params=FILE");
    void'($value$plusargs("seed=%d", seed));
    read_parameters(path);
  end

  // node, hold and mid-rail voltages; the circuit starts unpowered
  real v_node = 0.0;
  real v_hold = 0.0;
  real v_mid = 0.0;
  real last_time = 0.0;
  logic was_clamped = 1'b1;
  logic was_dpm = 1'b0;
  logic was_pd = 1'b1;

  // exact step of C dv/dt = source - conductance * v over a constant interval
  function automatic real relax(input real v, input real source, input real conductance,
                                input real capacitance, input real interval);
    real rate;
    rate = conductance * interval / capacitance;
    if (rate < 1e-9 && rate > -1e-9)
      return v + (source - conductance * v) * interval / capacitance;
    return source / conductance + (v - source / conductance) * $exp(-rate);
  endfunction

  // dac current into the node, and into the dump at vmid
  function automatic real dac_node(input logic bit_value, input real offset);
    return bit_value ? -(i_down + slope_down * offset) : i_up + slope_up * offset;
  endfunction

  function automatic real dac_dump(input logic bit_value);
    return bit_value ? i_up : -i_down;
  endfunction

  // static drop across the closed node switch
  function automatic real clamp_drop(input real current);
    return current * r_on;
  endfunction

  task automatic advance(input real now);
    real interval, middle, current, source, conductance, total;
    interval = (now - last_time) * 1e-9;
    if (interval <= 0.0)
      return;
    middle = (now + last_time) * 0.5e-9;
    current = sensor_current(middle);
    last_time = now;

    if (was_pd) begin
      // divider open: vmid falls through its lower half with node and hold clamped to it
      total = c_mid + c_node + c_hold;
      source = current + v_return / r_sensor - leak_node - leak_hold;
      conductance = 1.0 / r_sensor + 0.5 / r_th;
      v_mid = relax(v_mid, source, conductance, total, interval);
      v_node = v_mid + clamp_drop(current + (v_return - v_mid) / r_sensor - leak_node);
      v_hold = v_mid - clamp_drop(leak_hold);
    end else if (was_clamped) begin
      // node and hold ride on vmid through the reset switches, the stiff divider switched in
      total = c_mid + c_node + c_hold;
      source = current + v_return / r_sensor + v_div / r_th_clamp - leak_node - leak_hold
             + dac_node(was_dpm, 0.0) + dac_dump(was_dpm);
      conductance = 1.0 / r_sensor + 1.0 / r_th_clamp;
      v_mid = relax(v_mid, source, conductance, total, interval);
      v_node = v_mid + clamp_drop(current + (v_return - v_mid) / r_sensor - leak_node + dac_node(was_dpm, 0.0));
      v_hold = v_mid - clamp_drop(leak_hold);
    end else begin
      // free node with the dac's output slope, hold leaking, vmid taking the dump current
      if (was_dpm) begin
        source = current + v_return / r_sensor - leak_node - i_down + slope_down * v_mid;
        conductance = 1.0 / r_sensor + slope_down;
      end else begin
        source = current + v_return / r_sensor - leak_node + i_up - slope_up * v_mid;
        conductance = 1.0 / r_sensor - slope_up;
      end
      v_node = relax(v_node, source, conductance, c_node, interval);
      v_hold = v_hold - leak_hold * interval / c_hold;
      v_mid = relax(v_mid, v_div / r_th + dac_dump(was_dpm), 1.0 / r_th, c_mid, interval);
    end
  endtask

  // charge into the node at a dpm edge
  function automatic real transition_charge(input logic rising);
    return rising ? q0_rise + csw_rise * (v_mid - v_node) : q0_fall + csw_fall * (v_mid - v_node);
  endfunction

  // charge shared by node, hold and vmid as the clamp closes
  task automatic share();
    real level;
    level = (c_node * v_node + c_hold * v_hold + c_mid * v_mid) / (c_node + c_hold + c_mid);
    v_mid = level;
    v_node = level;
    v_hold = level;
  endtask

  always @(clk)
    advance($realtime);

  always @(pd or clamp or dpm) begin
    advance($realtime);
    if (dpm !== was_dpm && !pd && !was_pd) begin
      if (was_clamped)
        v_mid = v_mid + transition_charge(dpm) / (c_node + c_hold + c_mid);
      else
        v_node = v_node + transition_charge(dpm) / c_node;
    end
    if ((clamp || pd) && !was_clamped && !was_pd)
      share();
    was_dpm = dpm;
    was_clamped = clamp;
    was_pd = pd;
  end

  // the strobe decides node against hold; the SR latch answers a few ns later
  real difference = 0.0;
  real threshold;
  integer strobe_file = 0;

  initial begin
    string strobe_path;
    comp = 1'b0;
    if ($value$plusargs("strobes=%s", strobe_path)) begin
      strobe_file = $fopen(strobe_path, "w");
      if (strobe_file == 0)
        $fatal(1, "model: cannot write %s", strobe_path);
      $fwrite(strobe_file, "# time_s node_minus_hold_v\n");
    end
  end

  always @(posedge strobe) begin
    advance($realtime);
    difference = v_node - v_hold;
    if (strobe_file != 0)
      $fwrite(strobe_file, "%.9e %.6e\n", $realtime * 1e-9, difference);
    threshold = vos + noise_rms * gaussian();
    #4;
    if (!pd)
      comp = difference > threshold;
  end

  always @(posedge pd)
    comp = 1'b0;

endmodule
