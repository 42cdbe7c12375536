* necia_bias output currents against 0.4 of the current that enters iref, loaded by necia_dac
.csparam vdd={vdd}
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4 abstol=1e-14

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0
venable iref_en 0 {vdd}

* the shared generator, and the current that actually enters the pin
xreference vdda iref_gen iref_en bench_reference
viref iref_gen iref 0

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
vibn ibn_dac ibn 0
vibp ibp ibp_dac 0
xdac vdda 0 ibn_dac ibp_dac vcasn vcasp dpm pd pd_b node dump necia_dac

* node and dump held at vdda/2
enode node 0 vdda 0 0.5
edump dump 0 vdda 0 0.5

.control
set num_threads=1
* the supply is swept up to vdd so that each point starts from the last one
dc vdda 0.3 $&vdd 0.01
let k = length(v(vdda)) - 1
let iref_na = i(viref)[k]*1e9
let ibn_na = i(vibn)[k]*1e9
let ibp_na = i(vibp)[k]*1e9
let ibn_err_pct = (ibn_na/(0.4*iref_na) - 1)*100
let ibp_err_pct = (ibp_na/(0.4*iref_na) - 1)*100
let ratio_pct = (ibn_na/ibp_na - 1)*100
let iref_headroom_v = v(vdda)[k] - v(iref)[k]
* the generator's 1 Gohm adds (vdda - v(iref))/1 Gohm to its 100 nA; reported, not trimmed
let gen_gain_err_pct = (iref_headroom_v/1e9)/100e-9*100
let ngate_v = v(xbias.ngate)[k]
let vbp_v = v(xbias.vbp)[k]
let vcasn_v = v(vcasn)[k]
let vcasp_v = v(vcasp)[k]
let ibn_v = v(ibn)[k]
let ibp_v = v(ibp)[k]
* stack drains of the outputs against the reference diode's
let n2_drain_mv = (v(xbias.nn2a_d)[k] - ngate_v)*1000
let n3_drain_mv = (v(xbias.nn3_d)[k] - ngate_v)*1000
echo iref_na = $&iref_na
echo ibn_na = $&ibn_na
echo ibp_na = $&ibp_na
echo ibn_err_pct = $&ibn_err_pct
echo ibp_err_pct = $&ibp_err_pct
echo ratio_pct = $&ratio_pct
echo iref_headroom_v = $&iref_headroom_v
echo gen_gain_err_pct = $&gen_gain_err_pct
echo ngate_v = $&ngate_v
echo vbp_v = $&vbp_v
echo vcasn_v = $&vcasn_v
echo vcasp_v = $&vcasp_v
echo ibn_v = $&ibn_v
echo ibp_v = $&ibp_v
echo n2_drain_mv = $&n2_drain_mv
echo n3_drain_mv = $&n3_drain_mv
.endc
.end
