* up/down current mismatch estimate from simulated gm/id and the kit Pelgrom figures
.include $ROOT/benches/sources.inc
.csparam vdd={vdd}
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0
venable enable 0 {vdd}
xreference vdda iref enable bench_reference
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node dump necia_dac
vnode node 0 {vdd/2}
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

* replicas biased from the live gates; each series source steps one gate by 1 mV

* dac nmos half unit and cascode
eng ng 0 ibp 0 1
vng ngp ng 0
enc nc 0 vcasn 0 1
vnc ncp nc 0
vnd nd 0 {vdd/2}
xn1 n1 ngp 0 0 sg13_lv_nmos w=0.4u l=10u
xn2 n2 ngp n1 0 sg13_lv_nmos w=0.4u l=10u
xn3 n3 ngp n2 0 sg13_lv_nmos w=0.4u l=10u
xn4 n4 ngp n3 0 sg13_lv_nmos w=0.4u l=10u
xn5 n5 ngp n4 0 sg13_lv_nmos w=0.4u l=10u
xn6 n6 ngp n5 0 sg13_lv_nmos w=0.4u l=10u
xn7 n7 ngp n6 0 sg13_lv_nmos w=0.4u l=10u
xn8 n8 ngp n7 0 sg13_lv_nmos w=0.4u l=10u
xnc nd ncp n8 0 sg13_lv_nmos w=0.25u l=5u

* dac pmos half unit and cascode
epg pg 0 ibn 0 1
vpg pgp pg 0
epc pc 0 vcasp 0 1
vpc pcp pc 0
vpdr pdr 0 {vdd/2}
xp1 p1 pgp vdda vdda sg13_lv_pmos w=2u l=10u
xp2 p2 pgp p1 vdda sg13_lv_pmos w=2u l=10u
xpc pdr pcp p2 vdda sg13_lv_pmos w=0.25u l=1u

* bias nmos output stack
ebg bg 0 xbias.ngate 0 1
vbg bgp bg 0
vbt btp bg 0
ebd bd 0 ibn 0 1
xb1 b1 bgp 0 0 sg13_lv_nmos w=5.035u l=10u
xb2 b2 bgp b1 0 sg13_lv_nmos w=5.035u l=10u
xb3 b3 bgp b2 0 sg13_lv_nmos w=5.035u l=10u
xb4 b4 bgp b3 0 sg13_lv_nmos w=5.035u l=10u
xb5 b5 bgp b4 0 sg13_lv_nmos w=5.035u l=10u
xb6 b6 bgp b5 0 sg13_lv_nmos w=5.035u l=10u
xbt bt btp b6 0 sg13_lv_nmos w=8u l=2u
ebx bx 0 iref 0 1
vbx bxg bx 0
xbx1 bc bxg bt 0 sg13_lv_nmos w=0.5u l=0.13u
xbx2 bd bxg bc 0 sg13_lv_nmos w=0.5u l=0.13u

* bias pmos output stack
eqg qg 0 xbias.vbp 0 1
vqg qgp qg 0
vqt qtp qg 0
eqd qd 0 ibp 0 1
xq1 q1 qgp vdda vdda sg13_lv_pmos w=4.005u l=10u
xq2 q2 qgp q1 vdda sg13_lv_pmos w=4.005u l=10u
xq3 q3 qgp q2 vdda sg13_lv_pmos w=4.005u l=10u
xqt qd qtp q3 vdda sg13_lv_pmos w=8u l=1u

.control
set num_threads=1

* current sensitivity to each gate, in 1/V; results are kept as variables across sweeps
dc vng -1m 1m 1m
let slope = abs(ln(i(vnd)[2]/i(vnd)[0]))/2m
set dac_n_mirror = "$&slope"
dc vnc -1m 1m 1m
let slope = abs(ln(i(vnd)[2]/i(vnd)[0]))/2m
set dac_n_cascode = "$&slope"
dc vpg -1m 1m 1m
let slope = abs(ln(i(vpdr)[2]/i(vpdr)[0]))/2m
set dac_p_mirror = "$&slope"
dc vpc -1m 1m 1m
let slope = abs(ln(i(vpdr)[2]/i(vpdr)[0]))/2m
set dac_p_cascode = "$&slope"
dc vbg -1m 1m 1m
let slope = abs(ln(i(ebd)[2]/i(ebd)[0]))/2m
set bias_n_stack = "$&slope"
dc vbt -1m 1m 1m
let slope = abs(ln(i(ebd)[2]/i(ebd)[0]))/2m
set bias_n_top = "$&slope"
dc vbx -1m 1m 1m
let slope = abs(ln(i(ebd)[2]/i(ebd)[0]))/2m
set bias_n_cut = "$&slope"
dc vqg -1m 1m 1m
let slope = abs(ln(i(eqd)[2]/i(eqd)[0]))/2m
set bias_p_stack = "$&slope"
dc vqt -1m 1m 1m
let slope = abs(ln(i(eqd)[2]/i(eqd)[0]))/2m
set bias_p_top = "$&slope"

* kit Pelgrom figures in V um, gate areas in um2
let an = 3.9m
let ap = 2.2m
* two output and four reference half units, each with its own cascode
let dac_n = ($dac_n_mirror^2*an^2/32 + $dac_n_cascode^2*an^2/1.25)*(1/2 + 1/4)
let dac_p = ($dac_p_mirror^2*ap^2/40 + $dac_p_cascode^2*ap^2/0.25)*(1/2 + 1/4)
let bias_n = 2*($bias_n_stack^2*an^2/300 + $bias_n_top^2*an^2/16 + $bias_n_cut^2*an^2/0.13)
let bias_p = 2*($bias_p_stack^2*ap^2/120 + $bias_p_top^2*ap^2/8)
let gm_id_dac_n = $dac_n_mirror
let gm_id_dac_p = $dac_p_mirror
let sigma_dac_n_pct = sqrt(dac_n)*100
let sigma_dac_p_pct = sqrt(dac_p)*100
let sigma_bias_pct = sqrt(bias_n + bias_p)*100
let sigma_ratio_pct = sqrt(dac_n + dac_p + bias_n + bias_p)*100
echo gm_id_dac_n = $&gm_id_dac_n
echo gm_id_dac_p = $&gm_id_dac_p
echo sigma_dac_n_pct = $&sigma_dac_n_pct
echo sigma_dac_p_pct = $&sigma_dac_p_pct
echo sigma_bias_pct = $&sigma_bias_pct
echo sigma_ratio_pct = $&sigma_ratio_pct
.endc
.end
