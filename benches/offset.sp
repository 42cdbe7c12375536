* necia input-referred offset from the dac currents, node and hold leakage and the comparator on loaded inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* stage 1 measures the dac currents. Stage 2 measures leakage, capacitance and the comparator
* without the dac and bias, which would triple the time of every trial
.param stage=1
.param strobe_fall=5n
.param open_at=1u down_at=5u probe_at=15.5u trials_at=18u
.param clamp_time=1u lead=0.1u window=16u
.param floating={lead+window+20n}
.param period={clamp_time+floating+0.5u}
.param trials=7 range=6
.param first_strobe={trials_at+clamp_time+floating}
.param last_read={first_strobe+(trials-1)*period+0.35u}
.param stop_at={last_read+50n}
.param ical=200n
.csparam window={window} floating={floating} trials={trials} span={range*1n} period={period}
.csparam stop_at={stop_at} last_read={last_read} first_strobe={first_strobe}
.csparam down_at={down_at} probe_at={probe_at} probe_charge={ical*0.99u} supply={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic levels through kit buffers on vddd, bench edges of 5 ns through 1 kohm
vpd pd_in 0 0
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1

vclamp_first clamp_source clamp_trials pwl(0 {vdd} {open_at} {vdd} {open_at+5n} 0)
vclamp_trials clamp_trials 0 pulse(0 {vdd} {trials_at} 5n 5n {clamp_time-5n} {period})
rclamp clamp_source clamp_in 1k
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

* edges that fall within a rounding error of each other stop ngspice with a timestep too small,
* so the strobe falls 15 ns before the clamp closes and the test current ends 10 ns before the strobe.
* The strobe's fall comes after the decision and before the clamp, so its slope cannot move the offset
vstrobe strobe_source 0 pulse(0 {vdd} {first_strobe} 5n {strobe_fall} 0.475u {period})
rstrobe strobe_source strobe_in 1k
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* sensor with 5 pF and 1 Gohm to a bench mid-rail
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current=0

* test current in nA from the search level, flowing during each window only
vgate gate 0 pulse(0 1 {trials_at+clamp_time+lead} 10n 10n {window-10n} {period})
btest sensor_return node i=1n*v(level)*v(gate)

* bench search. After each strobe the level steps by range/2, range/4 and so on, down when
* comp reports node above hold, and the step pulse has an area of 0.21 us
vstep step 0 pulse(0 1 {first_strobe+0.1u} 10n 10n 0.2u {period})
bstep 0 level i=v(step)/0.21u*{range}*pow(0.5, floor((time-{trials_at})/{period})+1)*(v(comp_buf) > {vdd/2} ? -1 : 1)
clevel level 0 1
rlevel level 0 1e12

* equal charge in and out of node and hold while they float, 0.99 us of ical each way
iprobe_node 0 node pwl(0 0 {probe_at} 0 {probe_at+10n} {ical} {probe_at+0.99u} {ical}
+ {probe_at+1.01u} {-ical} {probe_at+1.99u} {-ical} {probe_at+2u} 0)
iprobe_hold 0 hold pwl(0 0 {probe_at} 0 {probe_at+10n} {ical} {probe_at+0.99u} {ical}
+ {probe_at+1.01u} {-ical} {probe_at+1.99u} {-ical} {probe_at+2u} 0)

* blocks
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

* dac with its bias and reference. Its output is held at vmid on its own net, beside its dump.
* The block comes last, so that dropping it leaves the mismatch of the cells above unchanged
.if (stage == 1)
venable iref_en 0 {vdd}
xreference vdda iref iref_en bench_reference
vdpm dpm_source 0 pwl(0 0 {down_at} 0 {down_at+5n} {vdd})
rdpm dpm_source dpm_in 1k
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b dac_out vmid necia_dac
vdac dac_out vmid 0
.endif

* reltol=1e-3 moved the comparator offset of a sample by 1 mV, so the deck keeps 1e-4
.option method=gear reltol=1e-4
.control
set num_threads=1

* the dac currents are kept in the constant plot, since each analysis makes a new one
let dac_up = 0
let dac_down = 0

* dac currents, with the source on node and then the sink
save i(vdac)
let dac_stop = 2 * down_at
tran 0.5u $&dac_stop
let up_from = down_at - 3u
let down_from = dac_stop - 3u
meas tran up_avg avg i(vdac) from=$&up_from to=$&down_at > /dev/null
meas tran down_avg avg i(vdac) from=$&down_from to=$&dac_stop > /dev/null
let dac_up = up_avg
let dac_down = -down_avg

alterparam stage=2
reset
save v(comp_buf) v(node) v(hold) v(level)
tran 1u $&stop_at

* leakage from the drift of the free node and hold, capacitance from the probe charge
let drift_from = 2u
let drift_to = probe_at - 0.5u
let probe_mid = probe_at + 1u
let probe_end = probe_at + 2u
meas tran node_start find v(node) at=$&drift_from > /dev/null
meas tran node_end find v(node) at=$&drift_to > /dev/null
meas tran node_before find v(node) at=$&probe_at > /dev/null
meas tran node_high find v(node) at=$&probe_mid > /dev/null
meas tran node_low find v(node) at=$&probe_end > /dev/null
meas tran hold_start find v(hold) at=$&drift_from > /dev/null
meas tran hold_end find v(hold) at=$&drift_to > /dev/null
meas tran hold_before find v(hold) at=$&probe_at > /dev/null
meas tran hold_high find v(hold) at=$&probe_mid > /dev/null
meas tran hold_low find v(hold) at=$&probe_end > /dev/null
let cnode = 2 * probe_charge / ((node_high - node_before) - (node_low - node_high))
let chold = 2 * probe_charge / ((hold_high - hold_before) - (hold_low - hold_high))
let node_leak = cnode * (node_end - node_start) / (drift_to - drift_from)
let hold_leak = chold * (hold_end - hold_start) / (drift_to - drift_from)

* comparator offset from the flip current, with leakage over the whole time afloat
meas tran level_end find v(level) at=$&last_read > /dev/null
let up = dac_up
let down = dac_down
let flip = level_end * 1n
let range = span
let resolution = span / 2^trials
let vos = (flip * window + (node_leak - hold_leak * cnode / chold) * floating) / cnode

let up_na = up * 1e9
let down_na = down * 1e9
let node_leak_na = node_leak * 1e9
let hold_leak_na = hold_leak * 1e9
let vos_mv = vos * 1e3
let cnode_pf = cnode * 1e12
let chold_pf = chold * 1e12
echo up_na = $&up_na
echo down_na = $&down_na
echo node_leak_na = $&node_leak_na
echo hold_leak_na = $&hold_leak_na
echo vos_mv = $&vos_mv
echo cnode_pf = $&cnode_pf
echo chold_pf = $&chold_pf
print up down node_leak hold_leak vos cnode chold flip resolution range > offset.txt

* search record for the log
let trial = 0
while trial lt trials
  let before = first_strobe + trial * period - 20n
  let after = before + 0.1u
  meas tran trial_level find v(level) at=$&before > /dev/null
  meas tran trial_comp find v(comp_buf) at=$&after > /dev/null
  let above = trial_comp gt supply / 2
  echo trial $&trial at $&trial_level nA node above hold $&above
  let trial = trial + 1
end
.endc
.end
