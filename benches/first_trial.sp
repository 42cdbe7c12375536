* necia first trial after wake-up, whole circuit with the logic co-simulated
.include $ROOT/spice/necia_core.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/converter.inc

.csparam input_current={iin}

.control
set num_threads=1
save v(xdut.strobe) v(xdut.comp) v(vdda) v(ready)
tran 50n 320u 0 1u

* the strobe after wake-up decides nothing, the next one decides the msb trial at code 64
meas tran decided when v(xdut.strobe)=0.5 rise=2
let read = decided + 0.3u
meas tran comp find v(xdut.comp) at=$&read
meas tran supply find v(vdda) at=$&read
let input = input_current
print comp supply input > first_trial.txt
.endc
.end
