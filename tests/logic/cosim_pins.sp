* necia_ctrl co-simulated in ngspice: pin order and timing of the wrapper
.include necia_ctrl.spice
.param vdd=1.2

* reset is pulsed after the start, because the co-simulated registers act on edges only
vclock clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vreset rst_n 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0 2.3u 0 2.305u {vdd})
vsleep sleep 0 0

* decisions 1 0 1 1 0 0 1 for the first conversion, each set 1 us after the strobe
* before the one that reads it, so the binary search ends on code 89
vcomp comp 0 pwl(0 0 164.5u 0 164.505u {vdd} 300.5u {vdd} 300.505u 0 436.5u 0 436.505u {vdd}
+ 708.5u {vdd} 708.505u 0 980.5u 0 980.505u {vdd} 1116.5u {vdd} 1116.505u 0)

xctrl clk rst_n sleep comp pd clamp dpm strobe iref_en
+ code0 code1 code2 code3 code4 code5 code6 valid ready necia_ctrl

.control
set num_threads=1
tran 0.1u 1260u

* sentinels, since a failed measurement keeps its old value
let pd_fall = -1
let enable_rise = -1
let ready_rise = -1
let strobe_rise = -1
let strobe_fall = -1
let clamp_open = -1
let valid_rise = -1
meas tran pd_fall when v(pd)=0.6 fall=1
meas tran enable_rise when v(iref_en)=0.6 rise=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran strobe_rise when v(strobe)=0.6 rise=1
meas tran strobe_fall when v(strobe)=0.6 fall=1
meas tran clamp_open when v(clamp)=0.6 fall=1
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran first_ones avg v(dpm) from=171.6u to=299.6u
meas tran second_ones avg v(dpm) from=1123.6u to=1251.6u
meas tran bit0 find v(code0) at=1117u
meas tran bit1 find v(code1) at=1117u
meas tran bit2 find v(code2) at=1117u
meas tran bit3 find v(code3) at=1117u
meas tran bit4 find v(code4) at=1117u
meas tran bit5 find v(code5) at=1117u
meas tran bit6 find v(code6) at=1117u

let code = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6)
+ + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6) + 64 * (bit6 gt 0.6)
meas tran high max v(ready)
let first_code = first_ones / high * 128
let second_code = second_ones / high * 128

* edges from the rising clock edge at 3.5 us, where pd is released; a check
* that cannot be evaluated stays counted as failed
let failures = 10
if abs(pd_fall - 3.5u) lt 0.1u
  let failures = failures - 1
else
  echo pd released at $&pd_fall s, not 3.5 us
end
if abs(enable_rise - 3.5u) lt 0.1u
  let failures = failures - 1
else
  echo iref_en rose at $&enable_rise s, not 3.5 us
end
if abs(ready_rise - 163.5u) lt 0.1u
  let failures = failures - 1
else
  echo ready rose at $&ready_rise s, not 163.5 us
end
if abs(strobe_rise - 163.5u) lt 0.1u
  let failures = failures - 1
else
  echo first strobe at $&strobe_rise s, not 163.5 us
end
if abs(strobe_fall - 164u) lt 0.1u
  let failures = failures - 1
else
  echo strobe fell at $&strobe_fall s, not 164 us
end
if abs(clamp_open - 171.5u) lt 0.1u
  let failures = failures - 1
else
  echo clamp opened at $&clamp_open s, not 171.5 us
end
if abs(valid_rise - 1116.5u) lt 0.1u
  let failures = failures - 1
else
  echo first valid at $&valid_rise s, not 1116.5 us
end
if code eq 89
  let failures = failures - 1
else
  echo code $&code read from the pins, not 89
end
if abs(first_code - 64) lt 0.4
  let failures = failures - 1
else
  echo first trial carried $&first_code ones, not 64
end
if abs(second_code - 90) lt 0.4
  let failures = failures - 1
else
  echo first predicted trial carried $&second_code ones, not 90
end
echo failures = $&failures
.endc
.end
