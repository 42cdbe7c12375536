* comparator decision, settling and hold at 1 mV and 0.35 V
.include ../../build/spice/necia_comparator.spice
.include sg13g2_stdcell.spice

.param vmid={vdd/2}
.param cm=0 dv=1m

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* strobe, pd and comp through kit buffers on vddd
vstrobe strobe_src 0 pulse(0 {vdd} 100n 5n 5n 495n 2u)
xstrobe strobe strobe_src vddd 0 sg13g2_buf_1
vpd pd_src 0 0
xpd pd pd_src vddd 0 sg13g2_buf_1
xpd_b pd_b pd_src vddd 0 sg13g2_inv_1
xcomp comp_out comp vddd 0 sg13g2_buf_1

* node and hold, 10.5 pF each, set through 1 GOhm
cinp inp 0 10.5p
cinn inn 0 10.5p
rinp inp inp_src 1g
rinn inn inn_src 1g
vinp inp_src 0 {vmid+cm+dv/2}
vinn inn_src 0 {vmid+cm-dv/2}

xdut vdda 0 inp inn strobe pd pd_b comp necia_comparator

* start the sr latch opposite to the expected decision
.ic v(comp)={dv<0 ? vdd : 0} v(xdut.compb)={dv<0 ? 0 : vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
let wrong = 0
let glitches = 0
let settle_small = 0
let settle_large = 0
foreach offset -0.2 0 0.2
  foreach difference 1e-3 -1e-3 0.35 -0.35
    alterparam cm = $offset
    alterparam dv = $difference
    reset
    tran 0.5n 1.2u
    meas tran supply find v(vdda) at=50n > /dev/null
    let high = 0.9 * supply
    let low = 0.1 * supply
    let middle = 0.5 * supply
    meas tran strobe_rise when v(strobe)=$&middle rise=1 > /dev/null
    meas tran comp_late find v(comp_out) at=595n > /dev/null
    let expected = $difference gt 0
    let decided = comp_late gt middle
    if decided ne expected
      let wrong = wrong + 1
    end
    let settled = 0
    if expected
      meas tran settled when v(comp)=$&high rise=1 > /dev/null
    else
      meas tran settled when v(comp)=$&low fall=1 > /dev/null
    end
    if settled eq 0
      let settled = 1.2u
      let wrong = wrong + 1
    end
    let settle_ns = (settled - strobe_rise) * 1e9
    if abs($difference) lt 0.01
      if settle_ns gt settle_small
        let settle_small = settle_ns
      end
    else
      if settle_ns gt settle_large
        let settle_large = settle_ns
      end
    end
    let after = settled + 2n
    meas tran comp_max max v(comp) from=$&after to=1.2u > /dev/null
    meas tran comp_min min v(comp) from=$&after to=1.2u > /dev/null
    if expected
      if comp_min lt high
        let glitches = glitches + 1
      end
    else
      if comp_max gt low
        let glitches = glitches + 1
      end
    end
    echo case cm $offset dv $difference comp $&decided settle_ns $&settle_ns comp_min $&comp_min comp_max $&comp_max
  end
end
echo wrong_decisions = $&wrong
echo glitches = $&glitches
echo settle_1mv_ns = $&settle_small
echo settle_350mv_ns = $&settle_large
.endc
.end
