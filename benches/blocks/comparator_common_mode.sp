* comparator decision on 1 mV of either sign over a common mode of vmid - 0.3 V to vmid + 0.3 V
.include ../../build/spice/necia_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

.param vmid={vdd/2}
.param cm=0 dv=1m

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* strobe high for the first half of the clock, as the logic gives it
xclock clk bench_clock
xstrobe strobe clk vddd 0 sg13g2_buf_1
vpd pd_src 0 0
xpd pd pd_src vddd 0 sg13g2_buf_1
xpd_b pd_b pd_src vddd 0 sg13g2_inv_1
xcomp comp_out comp vddd 0 sg13g2_buf_1

* inp loaded as the node with the sensor, inn as the hold
xsensor inp inp_src bench_sensor current=0
cnode inp 0 5.5p
vinp inp_src 0 {vmid+cm+dv/2}
chold inn 0 10.5p
rhold inn inn_src 1g
vinn inn_src 0 {vmid+cm-dv/2}

xdut vdda 0 inp inn strobe pd pd_b comp necia_comparator

* the sr latch starts opposite to the expected decision
.ic v(comp)={dv<0 ? vdd : 0} v(xdut.compb)={dv<0 ? 0 : vdd}

.control
set num_threads=1
let wrong = 0
let worst = 0
let fastest = 1000
foreach offset -0.3 -0.15 0 0.15 0.3
foreach difference 1e-3 -1e-3
  alterparam cm = $offset
  alterparam dv = $difference
  reset
  tran 0.2n 1.05u
  meas tran supply find v(vdda) at=0.2u > /dev/null
  let middle = 0.5 * supply
  let strobe_rise = 0
  let capture = 0
  meas tran strobe_rise when v(strobe)=$&middle rise=1 > /dev/null
  meas tran capture when v(clk)=$&middle fall=1 > /dev/null
  let early = capture - 1n
  meas tran comp_capture find v(comp_out) at=$&early > /dev/null
  let expected = $difference gt 0
  let decided = comp_capture gt middle
  let crossing = 0
  if expected
    meas tran crossing when v(comp_out)=$&middle rise=last > /dev/null
  else
    meas tran crossing when v(comp_out)=$&middle fall=last > /dev/null
  end
  let decision = (crossing - strobe_rise) * 1e9
  let failed = decided ne expected
  if crossing eq 0
    let failed = 1
  end
  if strobe_rise eq 0
    let failed = 1
  end
  if failed
    let wrong = wrong + 1
    let decision = 1000
  end
  if decision gt worst
    let worst = decision
  end
  if decision lt fastest
    let fastest = decision
  end
  let window = (capture - strobe_rise) * 1e9
  echo case cm $offset dv $difference comp $&decided decision_ns $&decision window_ns $&window
end
end
echo wrong_decisions = $&wrong
echo decision_fastest_ns = $&fastest
echo decision_ns = $&worst
.endc
.end
