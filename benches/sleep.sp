* necia analog supply current in power-down, from a start in sleep with no earlier conversion
.include $ROOT/spice/necia_core.spice
.include $ROOT/benches/sources.inc

* supplies rise in 0.1 us from zero, so that the operating point is the unpowered circuit
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vdd})

* sensor at zero current and the reference generator
vreturn sensor_return 0 pwl(0 0 0.1u {vdd/2})
xsensor iin sensor_return bench_sensor current=0
xreference vdda iref iref_en bench_reference

* sleep rises before the first clock edge, and the clock then stops
vclock clock_source 0 0
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 0.1u {vdd})
rreset reset_source rst_n 1k
vsleep sleep_source 0 pwl(0 0 0.1u 0 0.105u {vdd})
rsleep sleep_source sleep 1k

xdut vdda vddd 0 iin iref iref_en clk rst_n sleep
+ code0 code1 code2 code3 code4 code5 code6 valid ready necia_core

.control
set num_threads=1
save i(vdda) v(vdda) v(xdut.comp) v(xdut.pd) v(xdut.vmid)
tran 0.5u 300u
meas tran current avg i(vdda) from=200u to=300u
meas tran comp find v(xdut.comp) at=300u
meas tran parked find v(xdut.pd) at=300u
meas tran supply find v(vdda) at=300u
print current comp parked supply > sleep.txt
.endc
.end
