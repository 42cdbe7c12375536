* necia_midrail level against half the supply, its thevenin resistance with the clamp open and closed, and power-down
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vdd={vdd}

* one supply for each state, so that each divider's current is read apart
vdda_open vdda_open 0 {vdd}
vdda_clamp vdda_clamp 0 {vdd}
vdda_sleep vdda_sleep 0 {vdd}
vddd vddd 0 {vdd}

* logic levels through kit buffers on vddd, as the core drives them
vlow low_in 0 0
vhigh high_in 0 {vdd}
xbpd_low pd_low low_in vddd 0 sg13g2_buf_1
xipd_low pd_b_high low_in vddd 0 sg13g2_inv_1
xbpd_high pd_high high_in vddd 0 sg13g2_buf_1
xipd_high pd_b_low high_in vddd 0 sg13g2_inv_1
xbcl_low clamp_low low_in vddd 0 sg13g2_buf_1
xicl_low clamp_b_high low_in vddd 0 sg13g2_inv_1
xbcl_high clamp_high high_in vddd 0 sg13g2_buf_1
xicl_high clamp_b_low high_in vddd 0 sg13g2_inv_1

* between clamps, while the clamp is closed, and in power-down with the clamp closed.
* The test current stands in for the dac's dump, which averages the sensor current
xopen vdda_open 0 pd_low pd_b_high clamp_low clamp_b_high vmid_open necia_midrail
xclamp vdda_clamp 0 pd_low pd_b_high clamp_high clamp_b_low vmid_clamp necia_midrail
xsleep vdda_sleep 0 pd_high pd_b_low clamp_high clamp_b_low vmid_sleep necia_midrail
iopen 0 vmid_open 0
iclamp 0 vmid_clamp 0

.option method=gear reltol=1e-4
.control
set num_threads=1
let half = vdd / 2

* levels and supply currents with no load
op
let level_pct = (v(vmid_open) / vdd - 0.5) * 100
let level_clamp_pct = (v(vmid_clamp) / vdd - 0.5) * 100
let current_ua = -i(vdda_open) * 1e6
let current_clamp_ua = -i(vdda_clamp) * 1e6
let sleep_current_na = -i(vdda_sleep) * 1e9
let sleep_vmid_mv = v(vmid_sleep) * 1e3
echo level_pct = $&level_pct
echo level_clamp_pct = $&level_clamp_pct
echo current_ua = $&current_ua
echo current_clamp_ua = $&current_clamp_ua
echo sleep_current_na = $&sleep_current_na
echo sleep_vmid_mv = $&sleep_vmid_mv

* 20, 19, 0, -19 and -20 nA into vmid, the dc points in that order
dc iopen -20n 20n 1n
let open_vmid = v(vmid_open)
let r_th_mohm = (open_vmid[40] - open_vmid[0]) / 40n / 1e6
let offset_in_mv = (open_vmid[39] - half) * 1e3
let offset_out_mv = (open_vmid[1] - half) * 1e3
let offset_in_20_mv = (open_vmid[40] - half) * 1e3
let offset_out_20_mv = (open_vmid[0] - half) * 1e3
echo r_th_mohm = $&r_th_mohm
echo offset_in_mv = $&offset_in_mv
echo offset_out_mv = $&offset_out_mv
echo offset_in_20_mv = $&offset_in_20_mv
echo offset_out_20_mv = $&offset_out_20_mv

dc iclamp -20n 20n 40n
let clamp_vmid = v(vmid_clamp)
let r_th_clamp_mohm = (clamp_vmid[1] - clamp_vmid[0]) / 40n / 1e6
echo r_th_clamp_mohm = $&r_th_clamp_mohm
.endc
.end
