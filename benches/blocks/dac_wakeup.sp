* necia_dac currents after power-down release
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* pd released at 20 us; the reference restarts with it through its enable
vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd pd_drive pd 1k
vpdb pd_b_drive 0 pwl(0 0 20u 0 20.002u {vdd})
rpdb pd_b_drive pd_b 1k
vdpm dpm_drive 0 0
rdpm dpm_drive dpm 1k
venable enable 0 pwl(0 0 20u 0 20.002u {vdd})
xreference vdda iref enable bench_reference

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* source on node, sink on dump
vnode node 0 {vdd/2}
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

.control
set num_threads=1
tran 0.1u 300u
meas tran up_final avg i(vnode) from=280u to=300u
meas tran down_final avg i(vdump) from=280u to=300u
let up_err = abs(i(vnode)/up_final - 1)
let down_err = abs(i(vdump)/down_final - 1)
let late = time*((up_err gt 0.01) + (down_err gt 0.01) gt 0)
let wake_us = (vecmax(late) - 20u)*1e6
let i_up_na = up_final*1e9
let i_down_na = -down_final*1e9
echo wake_us = $&wake_us
echo i_up_final_na = $&i_up_na
echo i_down_final_na = $&i_down_na
.endc
.end
