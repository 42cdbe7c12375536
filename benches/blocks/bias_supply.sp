* necia_bias and necia_dac supply current, operating and powered down
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4

* separate supplies so each block's current can be read
vbias vdda_bias 0 {vdd}
vdac vdda_dac 0 {vdd}
vref vdda_ref 0 {vdd}

* power-down asserted at 200 us by the vddd buffers
vpd pd_drive 0 pwl(0 0 200u 0 200.002u {vdd})
rpd pd_drive pd 1k
vpdb pd_b_drive 0 pwl(0 {vdd} 200u {vdd} 200.002u 0)
rpdb pd_b_drive pd_b 1k
vdpm dpm_drive 0 0
rdpm dpm_drive dpm 1k

* the shared generator follows iref_en, which falls with pd
benable iref_en 0 v={vdd}-v(pd_drive)
xreference vdda_ref iref iref_en bench_reference

xbias vdda_bias 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda_dac 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* vmid falls to vss when the divider opens, and the clamp holds node on it
vmid vmid 0 pwl(0 {vdd/2} 200u {vdd/2} 220u 0)
vnode node vmid 0
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p

.control
set num_threads=1
tran 0.2u 500u
meas tran bias_on avg i(vbias) from=150u to=200u
meas tran dac_on avg i(vdac) from=150u to=200u
meas tran ref_on avg i(vref) from=150u to=200u
meas tran bias_off avg i(vbias) from=450u to=500u
meas tran dac_off avg i(vdac) from=450u to=500u
meas tran ref_off avg i(vref) from=450u to=500u
let iavdd_bias_na = -bias_on*1e9
let iavdd_dac_na = -dac_on*1e9
let iavdd_total_na = -(bias_on + dac_on)*1e9
let iref_na = -ref_on*1e9
let ipd_bias_na = -bias_off*1e9
let ipd_dac_na = -dac_off*1e9
* in power-down the generator's 1 Gohm still runs from vdda into iref, parked at vss
let ipd_ref_na = -ref_off*1e9
echo iavdd_bias_na = $&iavdd_bias_na
echo iavdd_dac_na = $&iavdd_dac_na
echo iavdd_total_na = $&iavdd_total_na
echo iref_na = $&iref_na
echo ipd_bias_na = $&ipd_bias_na
echo ipd_dac_na = $&ipd_dac_na
echo ipd_ref_na = $&ipd_ref_na
.endc
.end
