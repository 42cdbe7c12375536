* necia_ctrl: the control logic, co-simulated through d_cosim and verilator
.subckt necia_ctrl clk rst_n sleep comp pd clamp dpm strobe iref_en
+ code0 code1 code2 code3 code4 code5 code6 valid ready

* the library takes one input and one output vector, most significant bit first
abin [clk rst_n sleep comp] [clk_d rst_n_d sleep_d comp_d] necia_ctrl_adc
adut [clk_d rst_n_d sleep_d comp_d]
+ [pd_d clamp_d dpm_d strobe_d iref_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d ready_d]
+ null necia_ctrl_logic
about [pd_d clamp_d dpm_d strobe_d iref_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d ready_d]
+ [pd clamp dpm strobe iref_en code0 code1 code2 code3 code4 code5 code6 valid ready] necia_ctrl_dac
.model necia_ctrl_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
.model necia_ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model necia_ctrl_logic d_cosim simulation="$ROOT/build/logic/necia_ctrl_cosim.so"
.ends necia_ctrl
