* comparator power-down current and state
.include ../../build/spice/necia_comparator.spice
.include sg13g2_stdcell.spice

.param midrail=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* power-down from the start, one strobe while it is asserted
vstrobe strobe_src 0 pwl(0 0 10u 0 10.005u {vdd} 11u {vdd} 11.005u 0)
xstrobe strobe strobe_src vddd 0 sg13g2_buf_1
vpd pd_src 0 {vdd}
xpd pd pd_src vddd 0 sg13g2_buf_1
xpd_b pd_b pd_src vddd 0 sg13g2_inv_1
xcomp comp_out comp vddd 0 sg13g2_buf_1

* node and hold follow vmid, which is at vss in power-down
vinp inp 0 {midrail ? vdd/2 : 0}
vinn inn 0 {midrail ? vdd/2 : 0}

xdut vdda 0 inp inn strobe pd pd_b comp necia_comparator

.option method=gear reltol=1e-4
.control
set num_threads=1

tran 10n 20u
meas tran supply find v(vdda) at=1u > /dev/null
meas tran current avg i(vdda) from=2u to=9u > /dev/null
meas tran comp_max max v(comp) from=0 to=20u > /dev/null
meas tran latp_min min v(xdut.latp) from=0 to=20u > /dev/null
meas tran latn_min min v(xdut.latn) from=0 to=20u > /dev/null
let ipd_na = -current * 1e9
let comp_pd_v = comp_max
let precharge_min_v = latp_min
if latn_min lt latp_min
  let precharge_min_v = latn_min
end
set ipd_na = $&ipd_na
set comp_pd_v = $&comp_pd_v
set precharge_min_v = $&precharge_min_v

* inputs left at mid-rail, in case vmid has not yet fallen
alterparam midrail = 1
reset
tran 10n 20u
meas tran current avg i(vdda) from=2u to=9u > /dev/null
let ipd_vmid_na = -current * 1e9

echo ipd_na = $ipd_na
echo ipd_vmid_na = $&ipd_vmid_na
echo comp_pd_v = $comp_pd_v
echo precharge_min_v = $precharge_min_v
.endc
.end
