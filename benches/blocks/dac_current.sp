* necia_dac currents against the reference currents that enter it, and against node voltage
.include $ROOT/benches/sources.inc
.csparam vdd={vdd}

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0
venable enable 0 {vdd}
xreference vdda iref_source enable bench_reference
viref iref_source iref 0

* the reference currents are read at the dac's own ports
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
vibp ibp ibp_dac 0
vibn ibn_dac ibn 0
xdac vdda 0 ibn_dac ibp_dac vcasn vcasp dpm pd pd_b node dump necia_dac

* node swept about mid-rail, dump on the mid-rail divider
vnode node 0 {vdd/2}
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

.control
set num_threads=1
let mid = vdd/2
let low = mid - 0.26
let high = mid + 0.26

* source on node, sink on dump
dc vnode $&low $&high 0.01
let iup = i(vnode)
meas dc up_mid find iup at=$&mid
meas dc up_low find iup at=$&low
meas dc up_high find iup at=$&high
meas dc ibn_mid find i(vibn) at=$&mid
meas dc iref_up find i(viref) at=$&mid
meas dc dump_up find i(vdump) at=$&mid
let up_error_pct = (up_mid/(ibn_mid/2) - 1)*100
let up_chain_pct = (up_mid/(iref_up/5) - 1)*100
let up_low_pct = (up_low/up_mid - 1)*100
let up_high_pct = (up_high/up_mid - 1)*100
let up_na = up_mid*1e9
let down_dump_na = -dump_up*1e9
set keep_up_error = "$&up_error_pct"
set keep_up_chain = "$&up_chain_pct"
set keep_up_low = "$&up_low_pct"
set keep_up_high = "$&up_high_pct"
set keep_up_na = "$&up_na"
set keep_down_dump = "$&down_dump_na"

* sink on node, source on dump
alter vdpm dc = $&vdd
dc vnode $&low $&high 0.01
let idown = -i(vnode)
meas dc down_mid find idown at=$&mid
meas dc down_low find idown at=$&low
meas dc down_high find idown at=$&high
meas dc ibp_mid find i(vibp) at=$&mid
meas dc iref_down find i(viref) at=$&mid
meas dc dump_down find i(vdump) at=$&mid
let down_error_pct = (down_mid/(ibp_mid/2) - 1)*100
let down_chain_pct = (down_mid/(iref_down/5) - 1)*100
let down_low_pct = (down_low/down_mid - 1)*100
let down_high_pct = (down_high/down_mid - 1)*100
let down_na = down_mid*1e9
let up_dump_na = dump_down*1e9

let up_error_pct = $keep_up_error
let up_chain_pct = $keep_up_chain
let up_low_pct = $keep_up_low
let up_high_pct = $keep_up_high
let up_na = $keep_up_na
let down_dump_na = $keep_down_dump
let up_down_pct = (up_na/down_na - 1)*100
echo up_na = $&up_na
echo down_na = $&down_na
echo up_error_pct = $&up_error_pct
echo down_error_pct = $&down_error_pct
echo up_down_pct = $&up_down_pct
echo up_chain_pct = $&up_chain_pct
echo down_chain_pct = $&down_chain_pct
echo up_low_pct = $&up_low_pct
echo up_high_pct = $&up_high_pct
echo down_low_pct = $&down_low_pct
echo down_high_pct = $&down_high_pct
echo up_dump_na = $&up_dump_na
echo down_dump_na = $&down_dump_na
.endc
.end
