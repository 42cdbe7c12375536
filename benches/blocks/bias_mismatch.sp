* necia_bias mismatch estimate of ibn and ibp against iref from simulated sensitivities and the kit pelgrom figures
.csparam vdd={vdd}
.include $ROOT/benches/sources.inc
.option method=gear reltol=1e-4 abstol=1e-14

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
venable iref_en 0 {vdd}
xreference vdda iref iref_en bench_reference
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias

* outputs held where the dac references hold them
eibn ibn_top 0 vdda 0 1
vibn ibn_top ibn 0.35
vibp ibp 0 0.3

* nmos unit replica: five 3 um by 10 um segments, 5 um by 2 um top, two 1 um by 10 um cascodes
eng ng 0 xbias.ngate 0 1
vng ngs ng 0
vnt nts ng 0
enc nc 0 iref 0 1
vnc ncs nc 0
end nd 0 ibn 0 1
xn1 n1 ngs 0 0 sg13_lv_nmos w=3u l=10u
xn2 n2 ngs n1 0 sg13_lv_nmos w=3u l=10u
xn3 n3 ngs n2 0 sg13_lv_nmos w=3u l=10u
xn4 n4 ngs n3 0 sg13_lv_nmos w=3u l=10u
xn5 n5 ngs n4 0 sg13_lv_nmos w=3u l=10u
xnt n6 nts n5 0 sg13_lv_nmos w=5u l=2u
xnc1 n7 ncs n6 0 sg13_lv_nmos w=1u l=10u
xnc2 nd ncs n7 0 sg13_lv_nmos w=1u l=10u

* pmos unit replica: three 8 um by 2 um segments, 8 um by 1 um top
epg pg 0 xbias.vbp 0 1
vpg pgs pg 0
vpt pts pg 0
epd pd_r 0 ibp 0 1
xp1 p1 pgs vdda vdda sg13_lv_pmos w=8u l=2u
xp2 p2 pgs p1 vdda sg13_lv_pmos w=8u l=2u
xp3 p3 pgs p2 vdda sg13_lv_pmos w=8u l=2u
xpt pd_r pts p3 vdda sg13_lv_pmos w=8u l=1u

.control
set num_threads=1
* current sensitivity to each gate, in 1/V; results are kept as variables across sweeps
dc vng -1m 1m 1m
let slope = abs(ln(i(end)[2]/i(end)[0]))/2m
set n_stack = "$&slope"
dc vnt -1m 1m 1m
let slope = abs(ln(i(end)[2]/i(end)[0]))/2m
set n_top = "$&slope"
dc vnc -1m 1m 1m
let slope = abs(ln(i(end)[2]/i(end)[0]))/2m
set n_cascode = "$&slope"
dc vpg -1m 1m 1m
let slope = abs(ln(i(epd)[2]/i(epd)[0]))/2m
set p_stack = "$&slope"
dc vpt -1m 1m 1m
let slope = abs(ln(i(epd)[2]/i(epd)[0]))/2m
set p_top = "$&slope"

* kit pelgrom figures in V um, gate areas in um2; the two series cascodes count as one 20 um2 gate
let an = 3.9m
let ap = 2.2m
let one_n = $n_stack^2*an^2/150 + $n_top^2*an^2/10 + $n_cascode^2*an^2/20
let one_p = $p_stack^2*ap^2/48 + $p_top^2*ap^2/8
let gm_id_n = $n_stack
let gm_id_p = $p_stack
let sigma_n_pct = sqrt(one_n)*100
let sigma_p_pct = sqrt(one_p)*100

* unit counts: reference 5, ibn 2, vbp branch 1, pmos diode 1, ibp 2
let sigma_ibn_iref_pct = sqrt(one_n/2 + one_n/5)*100
let sigma_ibp_iref_pct = sqrt(one_n + one_n/5 + one_p + one_p/2)*100
let sigma_ibn_ibp_pct = sqrt(one_n/2 + one_n + one_p + one_p/2)*100
echo gm_id_n = $&gm_id_n
echo gm_id_p = $&gm_id_p
echo sigma_n_pct = $&sigma_n_pct
echo sigma_p_pct = $&sigma_p_pct
echo sigma_ibn_iref_pct = $&sigma_ibn_iref_pct
echo sigma_ibp_iref_pct = $&sigma_ibp_iref_pct
echo sigma_ibn_ibp_pct = $&sigma_ibn_ibp_pct
.endc
.end
