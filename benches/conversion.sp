* necia conversion of a dc input current, whole circuit with the logic co-simulated
.include $ROOT/spice/necia_core.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/converter.inc

* bench values read back
vprobe_iin iin_value 0 {iin}

* node capacitance of the corner, characterised in the same run, for the residue in lsb
.csparam integrating_capacitance={node_capacitance}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(valid) v(ready)
save i(vdda) v(vdda) v(iin_value) v(iin) v(xdut.hold) v(xdut.comp) v(xdut.pd)
save v(xdut.vmid) v(xdut.strobe) v(xdut.clamp)
* steps are held to one clock; without that, one ff_hot run stopped at a clock edge with a
* timestep too small, the psp matrix holding nan
tran 50n 1120u 0 1u

* state at the end of the reset pulse, whatever the operating point left
meas tran parked_pd find v(xdut.pd) at=2.29u
meas tran parked_comp find v(xdut.comp) at=2.29u
meas tran parked_node find v(iin) at=2.29u
meas tran parked_hold find v(xdut.hold) at=2.29u

* the first valid after wake-up carries the first conversion
meas tran start when v(ready)=0.5 rise=1
meas tran done when v(valid)=0.5 rise=1
let read = done + 0.3u
meas tran bit0 find v(code0) at=$&read
meas tran bit1 find v(code1) at=$&read
meas tran bit2 find v(code2) at=$&read
meas tran bit3 find v(code3) at=$&read
meas tran bit4 find v(code4) at=$&read
meas tran bit5 find v(code5) at=$&read
meas tran bit6 find v(code6) at=$&read
meas tran input find v(iin_value) at=$&read
meas tran supply find v(vdda) at=$&read
meas tran current avg i(vdda) from=$&start to=$&done

* a reading as a host that sleeps between readings takes it: from the release of reset,
* which wakes the converter as the fall of sleep does, to the first valid
let released = 2.3u
meas tran wake_current avg i(vdda) from=$&released to=$&start
meas tran reading_current avg i(vdda) from=$&released to=$&done
let reading_time = done - released
let wake_time = start - released

* residue of the last trial just before the strobe that decides it, one clock ahead of valid
let before_strobe = done - 1.02u
meas tran node_end find v(iin) at=$&before_strobe
meas tran hold_end find v(xdut.hold) at=$&before_strobe
let residue = node_end - hold_end
let integrating = integrating_capacitance

* trials 1 and 2: the strobe at ready decides nothing, so rise 2 ends trial 1 and rise 3 trial 2.
* Edges are counted from half a clock before ready, since the supplies' ramp can move clamp too
let counted = start - 0.5u
meas tran first_end when v(xdut.strobe)=0.5 rise=2 td=$&counted
meas tran second_end when v(xdut.strobe)=0.5 rise=3 td=$&counted
let first_before = first_end - 20n
let second_before = second_end - 20n
meas tran first_node find v(iin) at=$&first_before
meas tran first_hold find v(xdut.hold) at=$&first_before
meas tran second_node find v(iin) at=$&second_before
meas tran second_hold find v(xdut.hold) at=$&second_before
let first_residue = first_node - first_hold
let second_residue = second_node - second_hold

* kickback of the strobe on node and hold, after trial 1's large residue and the last trial's
* small one, read 0.4 us after the strobe, before the clamp closes
let first_after = first_end + 0.4u
let last_after = done - 0.6u
meas tran first_node_after find v(iin) at=$&first_after
meas tran first_hold_after find v(xdut.hold) at=$&first_after
meas tran last_node_after find v(iin) at=$&last_after
meas tran last_hold_after find v(xdut.hold) at=$&last_after
let kick_node_first = first_node_after - first_node
let kick_hold_first = first_hold_after - first_hold
let kick_node_last = last_node_after - node_end
let kick_hold_last = last_hold_after - hold_end

* vmid as trial 2 is released, after the clamp shared trial 1's residue
meas tran second_release when v(xdut.clamp)=0.5 fall=2 td=$&counted
meas tran release_mid find v(xdut.vmid) at=$&second_release

* vmid between the last clamps, where the dump current follows the input
meas tran last_release when v(xdut.clamp)=0.5 fall=7 td=$&counted
meas tran standing_mid avg v(xdut.vmid) from=$&last_release to=$&before_strobe

print bit0 bit1 bit2 bit3 bit4 bit5 bit6 supply input current residue integrating
+ parked_pd parked_comp parked_node parked_hold first_residue second_residue release_mid standing_mid
+ kick_node_first kick_hold_first kick_node_last kick_hold_last
+ wake_current reading_current reading_time wake_time > conversion.txt

.endc
.end
