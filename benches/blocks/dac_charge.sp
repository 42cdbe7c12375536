* necia_dac charge per transition with node offset from dump
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/spice/necia_bias.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
venable enable 0 {vdd}
xreference vdda iref enable bench_reference

* dpm through 1 kohm and the kit buffer that drives it in the core: rises at 4 us, falls at 8 us
vdpm dpm_source 0 pulse(0 {vdd} 4u 5n 5n 4u 8u)
rdpm dpm_source dpm_in 1k
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* Node and dump are each held on 10 nF through 100 ohm, the node an offset above dump, because
* a node that followed a relaxing dump would add the charge of its own port capacitance. vnode
* carries the node current
vnode node node_hold 0
cnode node_hold 0 10n
rnode node_hold node_level 100
vdv node_level vmid 75m
vdump dump dump_hold 0
cdump dump_hold 0 10n
rdump dump_hold vmid 100
vmid vmid 0 {vdd/2}

* The node current is integrated on 1 pF by the simulator's own method, because meas integ
* over gear's steps reads single edges up to 0.1 fC small. The .ic starts it at zero
fcharge 0 charge vnode 1
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

.control
set num_threads=1
* Each edge is taken from 0.2 us before to 2 us after it, less the settled currents either
* side, each the mean over the 1.8 us before the window or after it
let q = vector(4)
let k = 0
foreach dv 75m -75m
  alter vdv dc = $dv
  save v(charge)
  tran 2n 12u 0 5n
  let charge = v(charge)*1p
  meas tran up_from find charge at=2u
  meas tran rise_from find charge at=3.8u
  meas tran rise_to find charge at=6u
  meas tran fall_from find charge at=7.8u
  meas tran fall_to find charge at=10u
  meas tran up_to find charge at=11.8u
  let up_before = (rise_from - up_from)/1.8u
  let down_after = (fall_from - rise_to)/1.8u
  let up_after = (up_to - fall_to)/1.8u
  let q[k] = (rise_to - rise_from - up_before*0.2u - down_after*2u)*1e15
  let q[k+1] = (fall_to - fall_from - down_after*0.2u - up_after*2u)*1e15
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
