* necia_bias input fed from a pmos mirror of kit devices and from the shared bench generator
.csparam vdd={vdd}
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4 abstol=1e-14

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0
venable iref_en 0 {vdd}

* case m: a pmos mirror fed from vdda, its diode drawn down by an ideal 100 nA
imirror gdiode 0 100n
xgd1 gd1 gdiode vdda vdda sg13_lv_pmos w=4u l=10u ng=1 m=1
xgd2 gdiode gdiode gd1 vdda sg13_lv_pmos w=4u l=10u ng=1 m=1
xgo1 go1 gdiode vdda vdda sg13_lv_pmos w=4u l=10u ng=1 m=1
xgo2 iref_m_gen gdiode go1 vdda sg13_lv_pmos w=4u l=10u ng=1 m=1
virefm iref_m_gen iref_m 0
xbiasm vdda 0 iref_m pd pd_b ibn_m ibp_m vcasn_m vcasp_m necia_bias
xdacm vdda 0 ibn_m ibp_m vcasn_m vcasp_m dpm pd pd_b node_m dump_m necia_dac
vnodem node_m node_ref 0
vdumpm dump_m dump_ref 0

* case g: the shared bench generator
xreference vdda iref_g_gen iref_en bench_reference
virefg iref_g_gen iref_g 0
xbiasg vdda 0 iref_g pd pd_b ibn_g ibp_g vcasn_g vcasp_g necia_bias
xdacg vdda 0 ibn_g ibp_g vcasn_g vcasp_g dpm pd pd_b node_g dump_g necia_dac
vnodeg node_g node_ref 0
vdumpg dump_g dump_ref 0

* node and dump held at vdda/2
enode node_ref 0 vdda 0 0.5
edump dump_ref 0 vdda 0 0.5

.control
set num_threads=1
dc vdda 0.3 $&vdd 0.01
let k = length(v(vdda)) - 1
let m_iref_na = i(virefm)[k]*1e9
let g_iref_na = i(virefg)[k]*1e9
let m_headroom_v = v(vdda)[k] - v(iref_m)[k]
let g_headroom_v = v(vdda)[k] - v(iref_g)[k]
let m_up_na = i(vnodem)[k]*1e9
let m_down_na = -i(vdumpm)[k]*1e9
let g_up_na = i(vnodeg)[k]*1e9
let g_down_na = -i(vdumpg)[k]*1e9
* currents against a fifth of the current entering iref
let m_up_err_pct = (5*m_up_na/m_iref_na - 1)*100
let m_down_err_pct = (5*m_down_na/m_iref_na - 1)*100
let g_up_err_pct = (5*g_up_na/g_iref_na - 1)*100
let g_down_err_pct = (5*g_down_na/g_iref_na - 1)*100
let m_up_down_pct = (m_up_na/m_down_na - 1)*100
let g_up_down_pct = (g_up_na/g_down_na - 1)*100
* the two feeds, per nA that enters iref
let up_agree_pct = ((m_up_na/m_iref_na)/(g_up_na/g_iref_na) - 1)*100
let down_agree_pct = ((m_down_na/m_iref_na)/(g_down_na/g_iref_na) - 1)*100
echo m_iref_na = $&m_iref_na
echo m_headroom_v = $&m_headroom_v
echo m_up_na = $&m_up_na
echo m_down_na = $&m_down_na
echo m_up_err_pct = $&m_up_err_pct
echo m_down_err_pct = $&m_down_err_pct
echo m_up_down_pct = $&m_up_down_pct
echo g_iref_na = $&g_iref_na
echo g_headroom_v = $&g_headroom_v
echo g_up_na = $&g_up_na
echo g_down_na = $&g_down_na
echo g_up_err_pct = $&g_up_err_pct
echo g_down_err_pct = $&g_down_err_pct
echo g_up_down_pct = $&g_up_down_pct
echo up_agree_pct = $&up_agree_pct
echo down_agree_pct = $&down_agree_pct
.endc
.end
