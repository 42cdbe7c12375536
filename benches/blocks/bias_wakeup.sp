* necia_bias start-up from power-down release, loaded by necia_dac
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* power-down released at 20 us through the kit buffers
vpd pd_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
rpd pd_source pd_in 1k
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1
vdpm dpm_in 0 0
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1

* the shared generator, enabled as pd is released
benable iref_en 0 v={vdd}-v(pd_source)
xreference vdda iref_gen iref_en bench_reference
viref iref_gen iref 0

xbias vdda 0 iref pd pd_b ibn_bias ibp_bias vcasn vcasp necia_bias
vibn ibn_bias ibn_dac 0
vibp ibp_bias ibp_dac 0
xdac vdda 0 ibn_dac ibp_dac vcasn vcasp dpm pd pd_b node dump necia_dac

* node held at vdda/2, dump on the mid-rail divider's resistance
enode node_ref 0 vdda 0 0.5
vup node node_ref 0
vdump dump dumpr 0
rdump dumpr node_ref 0.8Meg
cdump dump 0 10p

.control
set num_threads=1
tran 0.2u 220u
meas tran release when v(pd)=0.5 fall=1
meas tran ibn_end avg i(vibn) from=200u to=220u
meas tran ibp_end avg i(vibp) from=200u to=220u
meas tran up_end avg i(vup) from=200u to=220u
meas tran iref_end avg i(viref) from=200u to=220u
let ibn_dev = abs(i(vibn)/ibn_end - 1)
let ibp_dev = abs(i(vibp)/ibp_end - 1)
let up_dev = abs(i(vup)/up_end - 1)
let iref_dev = abs(i(viref)/iref_end - 1)
meas tran ibn_in when ibn_dev=0.01 fall=last
meas tran ibp_in when ibp_dev=0.01 fall=last
meas tran up_in when up_dev=0.01 fall=last
meas tran iref_in when iref_dev=0.01 fall=last
let ibn_wake_us = (ibn_in - release)*1e6
let ibp_wake_us = (ibp_in - release)*1e6
let up_wake_us = (up_in - release)*1e6
let iref_wake_us = (iref_in - release)*1e6
let ibn_na = -ibn_end*1e9
let ibp_na = ibp_end*1e9
echo ibn_wake_us = $&ibn_wake_us
echo ibp_wake_us = $&ibp_wake_us
echo up_wake_us = $&up_wake_us
echo iref_wake_us = $&iref_wake_us
echo ibn_na = $&ibn_na
echo ibp_na = $&ibp_na
.endc
.end
