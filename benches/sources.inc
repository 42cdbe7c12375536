* necia bench sources: sensor, reference current generator and clock

* sensor with 5 pF and 1 Gohm, returned to a bench mid-rail, its current rising with the supplies
.subckt bench_sensor node return current=0
isensor return node pwl(0 0 0.1u {current})
csensor node return 5p
rsensor node return 1g
.ends bench_sensor

* 100 nA reference fed from vdda with 1 Gohm and 1 pF, following enable with a 1 us edge
.subckt bench_reference vdda iref enable current=100n
benable enable_raw 0 v=v(enable)/{vdd}
rfollow enable_raw enable_rc 1meg
cfollow enable_rc 0 0.45p
bref vdda iref i={current}*min(max(v(enable_rc),0),1)
rref vdda iref 1g
cref vdda iref 1p
.ends bench_reference

* 1 MHz clock with 5 ns edges through 1 kohm, first rising edge at 0.5 us
.subckt bench_clock clk edge=5n
vclock clock_source 0 pulse(0 {vdd} 0.5u {edge} {edge} {0.5u-edge} 1u)
rclock clock_source clk 1k
.ends bench_clock
