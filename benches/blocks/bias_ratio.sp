* necia_bias output currents against 0.4 of the current that enters iref, outputs held at the dac reference levels
.csparam vdd={vdd}
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4 abstol=1e-14

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
venable iref_en 0 {vdd}

* the dac's pmos diode holds ibn 0.26 to 0.41 V below vdda and its nmos diode holds ibp at 0.22 to 0.35 V,
* so each output is held once at either side of that range
.subckt held_bias vdda iref_en pd pd_b current=100n drop=0.35
xreference vdda iref_gen iref_en bench_reference current={current}
viref iref_gen iref 0
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
eibn ibn_top 0 vdda 0 1
vibn_drop ibn_top ibn_level {drop}
vibn ibn_level ibn 0
vibp ibp ibp_level 0
vibp_level ibp_level 0 {drop}
.ends held_bias

xlow50 vdda iref_en pd pd_b held_bias current=50n drop=0.2
xhigh50 vdda iref_en pd pd_b held_bias current=50n drop=0.5
xlow100 vdda iref_en pd pd_b held_bias current=100n drop=0.2
xhigh100 vdda iref_en pd pd_b held_bias current=100n drop=0.5
xlow200 vdda iref_en pd pd_b held_bias current=200n drop=0.2
xhigh200 vdda iref_en pd pd_b held_bias current=200n drop=0.5

.control
set num_threads=1
* the supply is swept up to vdd so that each point starts from the last one
dc vdda 0.3 $&vdd 0.01
let k = length(v(vdda)) - 1
* xlow100
let iref_na = i(v.xlow100.viref)[k]*1e9
let ibn_na = i(v.xlow100.vibn)[k]*1e9
let ibp_na = i(v.xlow100.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xlow100.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v

* xhigh100
let iref_na = i(v.xhigh100.viref)[k]*1e9
let ibn_na = i(v.xhigh100.vibn)[k]*1e9
let ibp_na = i(v.xhigh100.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xhigh100.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v

* xlow50
let iref_na = i(v.xlow50.viref)[k]*1e9
let ibn_na = i(v.xlow50.vibn)[k]*1e9
let ibp_na = i(v.xlow50.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xlow50.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v

* xhigh50
let iref_na = i(v.xhigh50.viref)[k]*1e9
let ibn_na = i(v.xhigh50.vibn)[k]*1e9
let ibp_na = i(v.xhigh50.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xhigh50.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v

* xlow200
let iref_na = i(v.xlow200.viref)[k]*1e9
let ibn_na = i(v.xlow200.vibn)[k]*1e9
let ibp_na = i(v.xlow200.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xlow200.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v

* xhigh200
let iref_na = i(v.xhigh200.viref)[k]*1e9
let ibn_na = i(v.xhigh200.vibn)[k]*1e9
let ibp_na = i(v.xhigh200.vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ibn_ibp_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(xhigh200.iref)[k]
echo iref_na = $&iref_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ibn_ibp_pct = $&ibn_ibp_pct
echo iref_headroom_v = $&iref_headroom_v
let ngate_v = v(xlow100.xbias.ngate)[k]
let vbp_v = v(xlow100.xbias.vbp)[k]
let vcasn_v = v(xlow100.vcasn)[k]
let vcasp_v = v(xlow100.vcasp)[k]
let n2_drain_mv = (v(xlow100.xbias.nn2a_d)[k] - ngate_v)*1000
let n3_drain_mv = (v(xlow100.xbias.nn3_d)[k] - ngate_v)*1000
echo ngate_v = $&ngate_v
echo vbp_v = $&vbp_v
echo vcasn_v = $&vcasn_v
echo vcasp_v = $&vcasp_v
echo n2_drain_mv = $&n2_drain_mv
echo n3_drain_mv = $&n3_drain_mv
.endc
.end
