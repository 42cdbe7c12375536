* comparator with pd asserted in the middle of a decision
.include ../../build/spice/necia_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

.param vmid={vdd/2}
.param dv=1m delay=2n dropped=0
.param first=0.5u pd_at={first+delay} release=0.8u second=1.5u
.param first_fall={dropped ? pd_at : first+0.5u}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* two strobes, the first cut by pd, and with it when the logic drops it
vstrobe strobe_src 0 pwl(0 0 {first} 0 {first+5n} {vdd} {first_fall} {vdd} {first_fall+5n} 0
+ {second} 0 {second+5n} {vdd} {second+0.5u} {vdd} {second+0.5u+5n} 0)
rstrobe strobe_src strobe_in 1k
xstrobe strobe strobe_in vddd 0 sg13g2_buf_1
vpd pd_src 0 pwl(0 0 {pd_at} 0 {pd_at+5n} {vdd} {release} {vdd} {release+5n} 0)
rpd pd_src pd_in 1k
xpd pd pd_in vddd 0 sg13g2_buf_1
xpd_b pd_b pd_in vddd 0 sg13g2_inv_1
xcomp comp_out comp vddd 0 sg13g2_buf_1

* inp loaded as the node with the sensor, inn as the hold
xsensor inp inp_src bench_sensor current=0
cnode inp 0 5.5p
vinp inp_src 0 {vmid+dv/2}
chold inn 0 10.5p
rhold inn inn_src 1g
vinn inn_src 0 {vmid-dv/2}

xdut vdda 0 inp inn strobe pd pd_b comp necia_comparator

.ic v(comp)={dv<0 ? vdd : 0} v(xdut.compb)={dv<0 ? 0 : vdd}

.control
set num_threads=1
let wrong = 0
let comp_worst = 0
let precharge_worst = 0
foreach cut 0 1
foreach wait 2n 5n 10n
foreach difference 1e-3 -1e-3
  alterparam dropped = $cut
  alterparam delay = $wait
  alterparam dv = $difference
  reset
  tran 0.2n 2.05u
  meas tran supply find v(vdda) at=0.2u > /dev/null
  let middle = 0.5 * supply
  let high = 0.9 * supply
  let low = 0.1 * supply
  let pd_rise = 0
  meas tran pd_rise when v(pd)=$&middle rise=1 > /dev/null

  * comp low and both latch outputs precharged while pd is high
  let comp_low = 0
  let latp_high = 0
  let latn_high = 0
  meas tran comp_low when v(comp)=$&low fall=last from=0 to=0.8u > /dev/null
  meas tran latp_high when v(xdut.latp)=$&high rise=last from=$&pd_rise to=0.8u > /dev/null
  meas tran latn_high when v(xdut.latn)=$&high rise=last from=$&pd_rise to=0.8u > /dev/null
  meas tran comp_held max v(comp) from=0.6u to=0.8u > /dev/null
  meas tran latp_held min v(xdut.latp) from=0.6u to=0.8u > /dev/null
  meas tran latn_held min v(xdut.latn) from=0.6u to=0.8u > /dev/null
  let comp_ns = 0
  if comp_low gt pd_rise
    let comp_ns = (comp_low - pd_rise) * 1e9
  end
  let precharge_ns = 0
  if latp_high gt pd_rise
    let precharge_ns = (latp_high - pd_rise) * 1e9
  end
  if latn_high gt latp_high
    let precharge_ns = (latn_high - pd_rise) * 1e9
  end
  if comp_held gt low
    let wrong = wrong + 1
  end
  if latp_held lt high
    let wrong = wrong + 1
  end
  if latn_held lt high
    let wrong = wrong + 1
  end
  if pd_rise eq 0
    let wrong = wrong + 1
  end

  * the next strobe decides again
  meas tran comp_second find v(comp_out) at=1.99u > /dev/null
  meas tran latp_second min v(xdut.latp) from=1.5u to=1.99u > /dev/null
  meas tran latn_second min v(xdut.latn) from=1.5u to=1.99u > /dev/null
  let expected = $difference gt 0
  let decided = comp_second gt middle
  if decided ne expected
    let wrong = wrong + 1
  end
  if latp_second gt low
    if latn_second gt low
      let wrong = wrong + 1
    end
  end

  if comp_ns gt comp_worst
    let comp_worst = comp_ns
  end
  if precharge_ns gt precharge_worst
    let precharge_worst = precharge_ns
  end
  echo case dropped $cut delay $wait dv $difference comp_ns $&comp_ns precharge_ns $&precharge_ns comp_held $&comp_held next $&decided
end
end
end
echo pd_failures = $&wrong
echo pd_comp_ns = $&comp_worst
echo pd_precharge_ns = $&precharge_worst
.endc
.end
