* necia whole circuit converting a dc input from the bench sources, logic co-simulated
* supplies rise in 0.1 us from zero, so that the operating point is the unpowered circuit and
* no latch is left to the transient fallback, which the co-simulated logic cannot settle
vdda vdda 0 pwl(0 0 0.1u {vdd})
vddd vddd 0 pwl(0 0 0.1u {vdd})

* bench sources
vreturn sensor_return 0 pwl(0 0 0.1u {vdd/2})
xsensor iin sensor_return bench_sensor current={iin}
xreference vdda iref iref_en bench_reference
xclock clk bench_clock edge={clock_edge}
.param clock_edge=5n

* reset and sleep through 1 kohm with 5 ns edges
* reset is pulsed after the start, because the co-simulated registers act on edges only
vreset reset_source 0 pwl(0 0 0.1u {vdd} 0.2u {vdd} 0.205u 0 2.3u 0 2.305u {vdd})
rreset reset_source rst_n 1k
vsleep sleep_source 0 0
rsleep sleep_source sleep 1k

xdut vdda vddd 0 iin iref iref_en clk rst_n sleep
+ code0 code1 code2 code3 code4 code5 code6 valid ready necia_core

