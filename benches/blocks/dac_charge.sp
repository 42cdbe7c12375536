* necia_dac charge per transition with node offset from dump
.include $ROOT/benches/sources.inc
.include $ROOT/build/spice/necia_bias.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
venable enable 0 {vdd}
xreference vdda iref enable bench_reference

* dpm from a vddd buffer: rises at 44 us, falls at 48 us
vdpm dpm_drive 0 pulse(0 {vdd} 44u 1n 1n 4u 8u)
rdpm dpm_drive dpm 1k

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* node held at dump plus an offset; vdv carries the node current
enode node offset dump 0 1
vdv offset 0 75m
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

.control
set num_threads=1
* each edge is integrated from 0.2 us before to 2 us after it, less the settled currents either side
let q = vector(4)
let k = 0
foreach dv 75m -75m
  alter vdv dc = $dv
  tran 2n 52u 40u 5n
  let inode = i(vdv)
  meas tran up_before avg inode from=42u to=43.8u
  meas tran down_after avg inode from=46u to=47.8u
  meas tran rise_total integ inode from=43.8u to=46u
  meas tran up_after avg inode from=50u to=51.8u
  meas tran fall_total integ inode from=47.8u to=50u
  let q[k] = (rise_total - up_before*0.2u - down_after*2u)*1e15
  let q[k+1] = (fall_total - down_after*0.2u - up_after*2u)*1e15
  let k = k + 2
end
let q_rise_above_fc = q[0]
let q_fall_above_fc = q[1]
let q_rise_below_fc = q[2]
let q_fall_below_fc = q[3]
let q_mean_above_fc = (q[0] + q[1])/2
let q_mean_below_fc = (q[2] + q[3])/2
let switched_cap_ff = (q_mean_below_fc - q_mean_above_fc)/(2*0.075)
echo q_rise_above_fc = $&q_rise_above_fc
echo q_fall_above_fc = $&q_fall_above_fc
echo q_rise_below_fc = $&q_rise_below_fc
echo q_fall_below_fc = $&q_fall_below_fc
echo q_mean_above_fc = $&q_mean_above_fc
echo q_mean_below_fc = $&q_mean_below_fc
echo switched_cap_ff = $&switched_cap_ff
.endc
.end
