* necia input-referred offset from the dac currents, node and hold leakage and the comparator on loaded inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param itest=0 tie=1k down_at=25u
.param open_at=11.5u window=128u
.param strobe_at={open_at+window}
.param ical=200n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* 100 nA reference fed from vdda
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p

* logic drives through kit buffers, bench edges of 5 ns through 1 kohm
vpd pd_source 0 0
rpd pd_source pd_in 1k
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1

vclamp clamp_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 4u 0 4.005u {vdd} {open_at} {vdd} {open_at+5n} 0)
rclamp clamp_source clamp_in 1k
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

vdpm dpm_source 0 pwl(0 0 {down_at} 0 {down_at+5n} {vdd})
rdpm dpm_source dpm_in 1k
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1

vstrobe strobe_source 0 pwl(0 0 {strobe_at} 0 {strobe_at+5n} {vdd})
rstrobe strobe_source strobe_in 1k
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* sensor with 5 pF and 1 Gohm to a bench mid-rail, carrying the test current
vreturn sensor_return 0 {vdd/2}
isensor sensor_return node {itest}
csensor node sensor_return 5p
rsensor node sensor_return 1g

* equal charge in and out of node and hold while the clamp is open, for their capacitance
iprobe_node 0 node pwl(0 0 1.5u 0 1.51u {ical} 2.49u {ical} 2.51u {-ical} 3.49u {-ical} 3.5u 0)
iprobe_hold 0 hold pwl(0 0 1.5u 0 1.51u {ical} 2.49u {ical} 2.51u {-ical} 3.49u {-ical} 3.5u 0)

* node and hold tied to vmid for their leakage; a tie of 1 Pohm leaves them free
rtie_node node tie_node {tie}
vleak_node tie_node vmid 0
rtie_hold hold tie_hold {tie}
vleak_hold tie_hold vmid 0

* blocks; the dac output is held at vmid on its own, beside its dump
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b dac_out vmid necia_dac
vdac dac_out vmid 0
xmid vdda 0 pd vmid necia_midrail
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(comp_buf) v(node) v(hold) v(vmid) i(vdac) i(vleak_node) i(vleak_hold)

* dac currents and leakage with node and hold tied
tran 0.5u 40u
meas tran up avg i(vdac) from=15u to=25u
meas tran down_raw avg i(vdac) from=30u to=40u
meas tran node_leak avg i(vleak_node) from=15u to=40u
meas tran hold_leak avg i(vleak_hold) from=15u to=40u
let down = -down_raw

* comparator flip over the test current, one trial per step
alterparam tie=1e15
alterparam down_at=1
let low = -1n
let high = 1n
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam itest = $&middle
  reset
  tran 0.5u 140u
  meas tran supply find v(vdda) at=1u
  meas tran comp_late find v(comp_buf) at=139.9u
  if comp_late gt supply / 2
    let high = middle
  else
    let low = middle
  end
  if step eq 0
    meas tran n0 find v(node) at=1.5u
    meas tran n1 find v(node) at=2.5u
    meas tran n2 find v(node) at=3.5u
    meas tran h0 find v(hold) at=1.5u
    meas tran h1 find v(hold) at=2.5u
    meas tran h2 find v(hold) at=3.5u
    let charge = 200n * 0.99u
    let cnode = 2 * charge / ((n1 - n0) - (n2 - n1))
    let chold = 2 * charge / ((h1 - h0) - (h2 - h1))
  end
  meas tran vnode_end find v(node) at=139.49u
  meas tran vhold_end find v(hold) at=139.49u
  meas tran vnode_start find v(node) at=12u
  meas tran vhold_start find v(hold) at=12u
  echo step $&step itest $&middle comp $&comp_late node $&vnode_start $&vnode_end hold $&vhold_start $&vhold_end
  let step = step + 1
end
let flip = (low + high) / 2
let vos = (flip + node_leak - hold_leak * cnode / chold) * 128u / cnode
let up_na = up * 1e9
let down_na = down * 1e9
let node_leak_na = node_leak * 1e9
let hold_leak_na = hold_leak * 1e9
let vos_mv = vos * 1e3
let cnode_pf = cnode * 1e12
let chold_pf = chold * 1e12
echo up_na = $&up_na
echo down_na = $&down_na
echo node_leak_na = $&node_leak_na
echo hold_leak_na = $&hold_leak_na
echo vos_mv = $&vos_mv
echo cnode_pf = $&cnode_pf
echo chold_pf = $&chold_pf
print up down node_leak hold_leak vos cnode chold low high > offset.txt
.endc
.end
