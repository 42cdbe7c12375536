* necia conversion of a dc input with its waveforms written out, whole circuit with the logic co-simulated
.include $ROOT/spice/necia_core.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/converter.inc

* bench values read back
vprobe_iin iin_value 0 {iin}

* node capacitor, sensor and wiring, nominal, for the residue in lsb
.csparam integrating_capacitance=10.6p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(valid) v(ready)
save i(vdda) v(vdda) v(iin_value) v(iin) v(xdut.hold) v(xdut.comp) v(xdut.pd)
save v(xdut.vmid) v(xdut.clamp) v(xdut.dpm) v(xdut.strobe)
* steps held to one clock, as in the conversion bench
tran 50n 1120u 0 1u

* state at the end of the reset pulse
meas tran parked_pd find v(xdut.pd) at=2.29u
meas tran parked_comp find v(xdut.comp) at=2.29u
meas tran parked_node find v(iin) at=2.29u
meas tran parked_hold find v(xdut.hold) at=2.29u

* first conversion after wake-up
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

* residue of the last trial
let before_strobe = done - 1.02u
meas tran node_end find v(iin) at=$&before_strobe
meas tran hold_end find v(xdut.hold) at=$&before_strobe
let residue = node_end - hold_end
let integrating = integrating_capacitance

print bit0 bit1 bit2 bit3 bit4 bit5 bit6 supply input current residue integrating
+ parked_pd parked_comp parked_node parked_hold > conversion.txt

* waveforms on the output step
linearize
let node = v(iin)
let hold = v(xdut.hold)
let vmid = v(xdut.vmid)
let clamp = v(xdut.clamp)
let dpm = v(xdut.dpm)
let strobe = v(xdut.strobe)
let ready = v(ready)
let valid = v(valid)
wrdata conversion_waves.txt node hold vmid clamp dpm strobe ready valid
.endc
.end
