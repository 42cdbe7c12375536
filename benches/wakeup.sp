* necia wake-up of bias, dac, mid-rail and reset switches after power-down release
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* power-down released at 20 us through the kit buffers, as the logic drives it
vpd pd_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
rpd pd_source pd_in 1k
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1

* clamp closed, dac bit 0 and no strobe, as during the wake count
vclamp clamp_in 0 {vdd}
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1
vdpm dpm_in 0 0
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1
vstrobe strobe_in 0 0
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* reference generator, enabled as pd is released
benable iref_en 0 v={vdd}-v(pd_source)
xreference vdda iref iref_en bench_reference

* sensor, stepped over -20, 0 and +20 nA by the control block
.param sensor_na=0
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current={sensor_na*1n}

* blocks, with the bias and dac currents sensed on their way
xbias vdda 0 iref pd pd_b ibn_bias ibp_bias vcasn vcasp necia_bias
vibn ibn_bias ibn_dac 0
vibp ibp_bias ibp_dac 0
xdac vdda 0 ibn_dac ibp_dac vcasn vcasp dpm pd pd_b node_dac dump_dac necia_dac
vup node_dac node 0
vdown dump_dac vmid 0
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach current -20 0 20
  alterparam sensor_na = $current
  reset
  save v(pd) v(vdda) v(comp) v(node) v(hold) v(vmid) i(vibn) i(vibp) i(vup) i(vdown)
  tran 0.2u 420u
  meas tran release when v(pd)=0.5 fall=1
  meas tran supply find v(vdda) at=400u
  meas tran parked_pd find v(pd) at=19.9u
  meas tran parked_comp find v(comp) at=19.9u
  meas tran parked_node find v(node) at=19.9u
  meas tran parked_hold find v(hold) at=19.9u
  print release supply parked_pd parked_comp parked_node parked_hold > wakeup_{$current}.txt
  linearize
  let ibn = i(vibn)
  let ibp = i(vibp)
  let up = i(vup)
  let down = i(vdown)
  let node = v(node)
  let hold = v(hold)
  let vmid = v(vmid)
  wrdata wakeup_{$current}.wave ibn ibp up down node hold vmid
end
.endc
.end
