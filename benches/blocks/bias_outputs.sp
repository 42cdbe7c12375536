* necia_bias output currents and cascode gates, loaded by necia_dac
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/spice/necia_bias.spice
.include ../../build/spice/necia_dac.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vdpm dpm 0 0
iref vdda iref 100n
rref iref 0 1G
cref iref 0 1p

xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
vibn ibn_dac ibn 0
vibp ibp ibp_dac 0
xdac vdda 0 ibn_dac ibp_dac vcasn vcasp dpm pd pd_b node dump necia_dac

vnode node 0 {vdd/2}
vdump dump dumpr 0
rdump dumpr vmid 0.8Meg
cdump dump 0 10p
vmid vmid 0 {vdd/2}

.control
set num_threads=1
tran 1u 200u
meas tran ibn_avg avg i(vibn) from=180u to=200u
meas tran ibp_avg avg i(vibp) from=180u to=200u
meas tran vcasn_v avg v(vcasn) from=180u to=200u
meas tran vcasp_v avg v(vcasp) from=180u to=200u
meas tran n_drain avg v(xdac.nrm) from=180u to=200u
let p_vsd = v(vdda) - v(xdac.prm)
meas tran p_drain avg p_vsd from=180u to=200u
let ibn_na = ibn_avg*1e9
let ibp_na = ibp_avg*1e9
let ratio_pct = (ibn_avg/ibp_avg - 1)*100
let dac_n_mirror_vds = n_drain
let dac_p_mirror_vsd = p_drain
echo ibn_na = $&ibn_na
echo ibp_na = $&ibp_na
echo ratio_pct = $&ratio_pct
echo vcasn_v = $&vcasn_v
echo vcasp_v = $&vcasp_v
echo dac_n_mirror_vds = $&dac_n_mirror_vds
echo dac_p_mirror_vsd = $&dac_p_mirror_vsd
.endc
.end
