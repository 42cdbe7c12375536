* comparator kickback, charge per strobe and input current
.include ../../build/spice/necia_comparator.spice
.include sg13g2_stdcell.spice

.param vmid={vdd/2}
.param dv=1m

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* one strobe in a 136 us trial
vstrobe strobe_src 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0)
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
vinp inp_src 0 {vmid+dv/2}
vinn inn_src 0 {vmid-dv/2}

xdut vdda 0 inp inn strobe pd pd_b comp necia_comparator

* second copy on stiff inputs for the input current
vdda_copy vdda_copy 0 {vdd}
vinp_copy inp_copy 0 {vmid+dv/2}
vinn_copy inn_copy 0 {vmid-dv/2}
xcopy vdda_copy 0 inp_copy inn_copy strobe pd pd_b comp_copy necia_comparator
xcomp_copy comp_copy_out comp_copy vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set num_threads=1

tran 10n 137u
meas tran inp_before find v(inp) at=0.99u > /dev/null
meas tran inn_before find v(inn) at=0.99u > /dev/null
meas tran inp_decided find v(inp) at=1.45u > /dev/null
meas tran inn_decided find v(inn) at=1.45u > /dev/null
meas tran inp_after find v(inp) at=3u > /dev/null
meas tran inn_after find v(inn) at=3u > /dev/null
meas tran charge integ i(vdda) from=0.9u to=3u > /dev/null
meas tran idle avg i(vdda) from=100u to=136u > /dev/null
meas tran average avg i(vdda) from=0.9u to=136.9u > /dev/null
meas tran input_current avg i(vinp_copy) from=100u to=136u > /dev/null

let kick_inp_fc = (inp_decided - inp_before) * 10.5p * 1e15
let kick_inn_fc = (inn_decided - inn_before) * 10.5p * 1e15
let kick_diff_fc = kick_inp_fc - kick_inn_fc
let kick_inp_net_fc = (inp_after - inp_before) * 10.5p * 1e15
let kick_inn_net_fc = (inn_after - inn_before) * 10.5p * 1e15
let strobe_charge_fc = -(charge - idle * 2.1u) * 1e15
let iavg_na = -average * 1e9
let iidle_na = -idle * 1e9
let iin_pa = -input_current * 1e12

echo kick_inp_fc = $&kick_inp_fc
echo kick_inn_fc = $&kick_inn_fc
echo kick_diff_fc = $&kick_diff_fc
echo kick_inp_net_fc = $&kick_inp_net_fc
echo kick_inn_net_fc = $&kick_inn_net_fc
echo strobe_charge_fc = $&strobe_charge_fc
echo iavg_na = $&iavg_na
echo iidle_na = $&iidle_na
echo iin_pa = $&iin_pa
.endc
.end
