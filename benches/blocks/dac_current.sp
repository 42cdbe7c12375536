* necia_dac output currents and compliance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.csparam vdd={vdd}
.include ../../build/spice/necia_bias.spice
.include ../../build/spice/necia_dac.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0

* reference generator
iref vdda iref 100n
rref iref 0 1G
cref iref 0 1p

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac

* node and the mid-rail divider at dump
vnode node 0 {vdd/2}
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

.control
set num_threads=1
let mid = vdd/2
let low = mid - 0.25
let high = mid + 0.25

* source on node, sink on dump
dc vnode $&low $&high 0.005
let iup = i(vnode)
meas dc up_mid find iup at=$&mid
let up_err = abs(iup/up_mid - 1)
meas dc up_comp max up_err
meas dc down_dump find i(vdump) at=$&mid

* measures belong to their sweep, so the first sweep's results are kept as variables
let up_na = up_mid*1e9
let up_pct = up_comp*100
let down_dump_na = -down_dump*1e9
set up_na = "$&up_na"
set up_pct = "$&up_pct"
set down_dump_na = "$&down_dump_na"

* sink on node, source on dump
alter vdpm dc = $&vdd
dc vnode $&low $&high 0.005
let idown = -i(vnode)
meas dc down_mid find idown at=$&mid
let down_err = abs(idown/down_mid - 1)
meas dc down_comp max down_err
meas dc up_dump find i(vdump) at=$&mid

let i_up_na = $up_na
let i_down_na = down_mid*1e9
let offset_na = (i_up_na - i_down_na)/2
let up_dump_na = up_dump*1e9
let down_dump_na = $down_dump_na
let up_compliance_pct = $up_pct
let down_compliance_pct = down_comp*100
echo i_up_na = $&i_up_na
echo i_down_na = $&i_down_na
echo offset_na = $&offset_na
echo up_dump_na = $&up_dump_na
echo down_dump_na = $&down_dump_na
echo up_compliance_pct = $&up_compliance_pct
echo down_compliance_pct = $&down_compliance_pct
.endc
.end
