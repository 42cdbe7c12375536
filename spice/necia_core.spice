* necia_core: analog blocks, logic buffers and the co-simulated control logic
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/necia_ctrl.spice

.subckt necia_core vdda vddd vss iin iref iref_en clk rst_n sleep
+ code0 code1 code2 code3 code4 code5 code6 valid ready

* input buffers
xbclk clk_buf clk vddd vss sg13g2_buf_1
xbrst rst_n_buf rst_n vddd vss sg13g2_buf_1
xbslp sleep_buf sleep vddd vss sg13g2_buf_1
xbcmp comp_buf comp vddd vss sg13g2_buf_1

* control logic, co-simulated
xctrl clk_buf rst_n_buf sleep_buf comp_buf pd_l clamp_l dpm_l strobe_l iref_en_l
+ code0 code1 code2 code3 code4 code5 code6 valid ready necia_ctrl

* drivers into the analog blocks, complements from vddd
xbpd pd pd_l vddd vss sg13g2_buf_1
xipd pd_b pd_l vddd vss sg13g2_inv_1
xbcl clamp clamp_l vddd vss sg13g2_buf_1
xicl clamp_b clamp_l vddd vss sg13g2_inv_1
xbdpm dpm dpm_l vddd vss sg13g2_buf_1
xbstb strobe strobe_l vddd vss sg13g2_buf_1
xbref iref_en iref_en_l vddd vss sg13g2_buf_1

* analog blocks; the dac dump returns to vmid
xbias vdda vss iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda vss ibn ibp vcasn vcasp dpm pd pd_b iin vmid necia_dac
xint vdda vss iin hold vmid clamp clamp_b necia_integrator
xmid vdda vss pd pd_b clamp clamp_b vmid necia_midrail
xcmp vdda vss iin hold strobe pd pd_b comp necia_comparator
.ends necia_core
