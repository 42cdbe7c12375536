* necia node and hold for the model: capacitance, leakage, reset switch resistance, loaded comparator offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* The dac and bias are left out. The dac's own node current, the leakage of its off switch
* included, is part of the up and down currents, and its port capacitance comes from dac.sp
.param strobe_fall=5n
.param open_at=1u probe_at=12u trials_at=15u
.param clamp_time=1u lead=0.1u window=8u
.param floating={lead+window+20n}
.param period={clamp_time+floating+0.5u}
.param trials=7 range=6
.param first_strobe={trials_at+clamp_time+floating}
.param last_read={first_strobe+(trials-1)*period+0.35u}
.param stop_at={last_read+50n}
.param ical=200n
.csparam window={window} floating={floating} trials={trials} span={range*1n}
.csparam stop_at={stop_at} last_read={last_read} first_strobe={first_strobe} period={period}
.csparam open_at={open_at} probe_at={probe_at} probe_charge={ical*0.99u} supply={vdd} return_level={vdd/2}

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

* the strobe falls 15 ns before the clamp closes, after the decision, so its slope cannot
* move the offset, and it is the edge that a rerun moves
vstrobe strobe_source 0 pulse(0 {vdd} {first_strobe} 5n {strobe_fall} 0.475u {period})
rstrobe strobe_source strobe_in 1k
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* sensor with 5 pF and 1 Gohm to a bench mid-rail
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current=0

* test current from the search level, flowing during each window only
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

* reset switch test current, from vmid into node, zero outside the dc sweep
iswitch vmid node dc 0

* blocks
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

* reltol=1e-3 moved the comparator offset by 1 mV in the offset bench, so the deck keeps 1e-4
.option method=gear reltol=1e-4
.control
set num_threads=1

* the switch resistance is kept in the constant plot, since each analysis makes a new one
let r_on = 0

* reset switch, clamp closed, 100 nA into and out of the node
dc iswitch -100n 100n 200n
let switch_drop = v(node) - v(vmid)
let r_on = (switch_drop[1] - switch_drop[0]) / 200n

save v(comp_buf) v(node) v(hold) v(level)
tran 1u $&stop_at

* drift of the free node and hold, capacitance from the probe charge. The levels are taken
* about the clamped level at the start, since a measure keeps 7 digits
let node_origin = v(node)[0]
let hold_origin = v(hold)[0]
let node_shift = v(node) - node_origin
let hold_shift = v(hold) - hold_origin
let drift_from = open_at + 1u
let drift_to = probe_at - 0.5u
let probe_mid = probe_at + 1u
let probe_end = probe_at + 2u
meas tran node_start find node_shift at=$&drift_from
meas tran node_end find node_shift at=$&drift_to
meas tran node_mean avg node_shift from=$&drift_from to=$&drift_to
meas tran node_before find node_shift at=$&probe_at
meas tran node_high find node_shift at=$&probe_mid
meas tran node_low find node_shift at=$&probe_end
meas tran hold_start find hold_shift at=$&drift_from
meas tran hold_end find hold_shift at=$&drift_to
meas tran hold_before find hold_shift at=$&probe_at
meas tran hold_high find hold_shift at=$&probe_mid
meas tran hold_low find hold_shift at=$&probe_end
let drift_time = drift_to - drift_from

* search level at the last read
meas tran level_end find v(level) at=$&last_read
let flip = level_end * 1n
let resolution = span / 2^trials
let switch_resistance = r_on

print switch_resistance node_origin hold_origin node_start node_end node_mean node_before node_high node_low hold_start hold_end hold_before hold_high hold_low drift_time probe_charge flip resolution span window floating return_level supply > node.txt

* search record for the log
let trial = 0
while trial lt trials
  let before = first_strobe + trial * period - 20n
  let after = before + 0.1u
  meas tran trial_level find v(level) at=$&before
  meas tran trial_comp find v(comp_buf) at=$&after
  let above = trial_comp gt supply / 2
  echo trial $&trial at $&trial_level nA node above hold $&above
  let trial = trial + 1
end
.endc
.end
