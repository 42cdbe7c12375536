* comparator systematic offset by bisection
.include ../../build/spice/necia_comparator.spice
.include sg13g2_stdcell.spice

.param vmid={vdd/2}
.param cm=0 dv=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* strobe, pd and comp through kit buffers on vddd
* the strobe is held 200 ns, not 500 ns, to save time, since the latch settles within 30 ns
vstrobe strobe_src 0 pulse(0 {vdd} 20n 5n 5n 195n 1u)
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

.option method=gear reltol=1e-4
.control
set num_threads=1

* one strobe per step over +-8 mV, so the last step resolves 4 uV
let low = -8m
let high = 8m
let step = 0
while step lt 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 0.5n 220n
  meas tran supply find v(vdda) at=10n > /dev/null
  meas tran comp_late find v(comp_out) at=215n > /dev/null
  if comp_late gt supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3
echo offset_mv = $&offset_mv
.endc
.end
