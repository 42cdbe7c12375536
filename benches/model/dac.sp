* necia_dac for the model and its charge rows: currents and slopes at vmid, port capacitances, charge per dpm transition
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* the dpm edges move together on a rerun, with every window
.param dpm_delay=0
.param rise_at={2u+dpm_delay} fall_at={6u+dpm_delay} stop_at={10u+dpm_delay}
.param swing=0.1 offset=75m
.csparam supply={vdd} rise_at={rise_at} fall_at={fall_at} stop_at={stop_at} swing={swing} offset={offset}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic levels through kit buffers on vddd
vpd pd_in 0 0
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1

* clamp open, as during a trial
vclamp clamp_in 0 0
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

* dpm through 1 kohm and the kit buffer that drives it in the core. It stays low in the dc
* analyses unless altered, and rises and falls once in the transient
vdpm dpm_source 0 dc 0 pwl(0 0 {rise_at} 0 {rise_at+5n} {vdd} {fall_at} {vdd} {fall_at+5n} 0)
rdpm dpm_source dpm_in 1k
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1

* reference, bias and the mid-rail that the dump returns to
venable iref_en 0 {vdd}
xreference vdda iref iref_en bench_reference
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* The node is held at fixed levels about vmid, since a node that followed vmid, which relaxes for
* several us after each edge, would add the charge of its own port capacitance. vnode carries
* the current that the dac drives into the node, vdump the current from the dump into vmid
vnode node 0 dc {vdd/2} ac 0
vdump dump vmid dc 0 ac 0

* The node charge is integrated on 1 pF by the simulator's own method, because the trapezoid
* of meas integ over gear's steps read single edges up to 0.1 fC small. The .ic starts it at
* zero, and its resistor is 1 Mohm in the dc analyses and 1e15 ohm in the transients
fcharge 0 charge vnode 1
ccharge charge 0 1p
rcharge charge 0 1meg
.ic v(charge)=0

.option method=gear reltol=1e-4
.control
set num_threads=1

* results are kept in the constant plot, since each analysis makes a new one
let up_low = 0
let up_mid = 0
let up_high = 0
let down_low = 0
let down_mid = 0
let down_high = 0
let node_port_up = 0
let node_port_down = 0
let dump_port_up = 0
let dump_port_down = 0
let charges = vector(4)
let levels = vector(4)
let mid_up = 0
let mid_down = 0
let low = 0
let high = 0
let k = 0
let below = -offset
let omega = 2 * pi * 10k

* source on node, sink on dump, node swept about vmid
op
let mid_up = v(vmid)
let low = mid_up - swing
let high = mid_up + swing
dc vnode $&low $&high $&swing
let up_low = i(vnode)[0]
let up_mid = i(vnode)[1]
let up_high = i(vnode)[2]

* port capacitances, from the current at 10 kHz with 1 V on node and then on dump
alter vnode dc = $&mid_up
alter vnode acmag = 1
ac lin 1 10k 10k
let node_port_up = -imag(i(vnode)) / omega
alter vnode acmag = 0
alter vdump acmag = 1
ac lin 1 10k 10k
let dump_port_up = -imag(i(vdump)) / omega
alter vdump acmag = 0

* sink on node, source on dump
alter vdpm dc = $&supply
op
let mid_down = v(vmid)
let low = mid_down - swing
let high = mid_down + swing
dc vnode $&low $&high $&swing
let down_low = -i(vnode)[0]
let down_mid = -i(vnode)[1]
let down_high = -i(vnode)[2]
alter vnode dc = $&mid_down
alter vnode acmag = 1
ac lin 1 10k 10k
let node_port_down = -imag(i(vnode)) / omega
alter vnode acmag = 0
alter vdump acmag = 1
ac lin 1 10k 10k
let dump_port_down = -imag(i(vdump)) / omega
alter vdump acmag = 0
alter vdpm dc = 0

* Each edge's charge is taken from 0.2 us before to 2 us after it, less the settled currents
* either side, each the mean over the 1.6 us before the window or after it. The node sits the
* offset above and then below the level that vmid has with dpm low, and dump - node is read
* just before each edge
alter rcharge = 1e15
foreach level $&offset $&below
  let node_level = mid_up + $level
  alter vnode dc = $&node_level
  save v(charge) v(dump) v(node)
  tran 2n $&stop_at 0 50n
  let charge = v(charge) * 1p
  let dump_to_node = v(dump) - v(node)
  let up_from = rise_at - 1.8u
  let rise_before = rise_at - 0.2u
  let rise_settled = rise_at + 2u
  let down_from = fall_at - 1.8u
  let down_to = fall_at - 0.2u
  let fall_before = fall_at - 0.2u
  let fall_settled = fall_at + 2u
  let up_to = fall_settled + 1.6u
  meas tran at_up_from find charge at=$&up_from
  meas tran at_rise_before find charge at=$&rise_before
  meas tran at_rise_settled find charge at=$&rise_settled
  meas tran at_down_from find charge at=$&down_from
  meas tran at_down_to find charge at=$&down_to
  meas tran at_fall_before find charge at=$&fall_before
  meas tran at_fall_settled find charge at=$&fall_settled
  meas tran at_up_to find charge at=$&up_to
  meas tran rise_level find dump_to_node at=$&rise_before
  meas tran fall_level find dump_to_node at=$&fall_before
  let up_before = (at_rise_before - at_up_from) / 1.6u
  let down_after = (at_down_to - at_down_from) / 1.6u
  let up_after = (at_up_to - at_fall_settled) / 1.6u
  let charges[k] = at_rise_settled - at_rise_before - up_before * 0.2u - down_after * 2u
  let charges[k+1] = at_fall_settled - at_fall_before - down_after * 0.2u - up_after * 2u
  let levels[k] = rise_level
  let levels[k+1] = fall_level
  let k = k + 2
end

setplot const
let rise_above = charges[0]
let fall_above = charges[1]
let rise_below = charges[2]
let fall_below = charges[3]
let rise_above_level = levels[0]
let fall_above_level = levels[1]
let rise_below_level = levels[2]
let fall_below_level = levels[3]
print up_low up_mid up_high down_low down_mid down_high node_port_up node_port_down dump_port_up dump_port_down rise_above fall_above rise_below fall_below rise_above_level fall_above_level rise_below_level fall_below_level swing supply > dac.txt

* The charge rows of necia_dac are judged on these edges. Each edge's charge is a line in
* dump - node through its two measured levels, read at exactly 75 mV, since the dump follows
* vmid between edges
let csw_rise = (rise_below - rise_above) / (rise_below_level - rise_above_level)
let csw_fall = (fall_below - fall_above) / (fall_below_level - fall_above_level)
let q0_rise = rise_above - csw_rise * rise_above_level
let q0_fall = fall_above - csw_fall * fall_above_level
let q_rise_above_fc = (q0_rise - csw_rise * offset) * 1e15
let q_fall_above_fc = (q0_fall - csw_fall * offset) * 1e15
let q_rise_below_fc = (q0_rise + csw_rise * offset) * 1e15
let q_fall_below_fc = (q0_fall + csw_fall * offset) * 1e15
let q_mean_above_fc = (q_rise_above_fc + q_fall_above_fc) / 2
let q_mean_below_fc = (q_rise_below_fc + q_fall_below_fc) / 2
let q_mean_level_fc = (q0_rise + q0_fall) / 2 * 1e15
let switched_cap_ff = (csw_rise + csw_fall) / 2 * 1e15
echo q_rise_above_fc = $&q_rise_above_fc
echo q_fall_above_fc = $&q_fall_above_fc
echo q_rise_below_fc = $&q_rise_below_fc
echo q_fall_below_fc = $&q_fall_below_fc
echo q_mean_above_fc = $&q_mean_above_fc
echo q_mean_below_fc = $&q_mean_below_fc
echo q_mean_level_fc = $&q_mean_level_fc
echo switched_cap_ff = $&switched_cap_ff
.endc
.end
