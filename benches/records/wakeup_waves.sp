* necia wake-up at 0 nA with its waveforms written out, bias, dac, mid-rail and reset switches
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

* sensor
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current=0

* blocks, with the bias current into the dac sensed on its way
xbias vdda 0 iref pd pd_b ibn_bias ibp vcasn vcasp necia_bias
vibn ibn_bias ibn_dac 0
xdac vdda 0 ibn_dac ibp vcasn vcasp dpm pd pd_b node vmid necia_dac
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(vdda) v(comp) v(node) v(hold) v(vmid) i(vibn)
tran 0.2u 420u
meas tran release when v(pd)=0.5 fall=1
meas tran supply find v(vdda) at=400u
meas tran parked_node find v(node) at=19.9u
meas tran parked_hold find v(hold) at=19.9u
meas tran final_vmid find v(vmid) at=420u
meas tran final_ibn find i(vibn) at=420u

* waveforms on the output step
linearize
let pd = v(pd)
let node = v(node)
let hold = v(hold)
let vmid = v(vmid)
let ibn = i(vibn)
wrdata wakeup_waves.txt pd node hold vmid ibn
.endc
.end
