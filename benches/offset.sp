* necia input-referred offset from the dac currents, node and hold leakage and the comparator on loaded inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param itest=0 tie=1k closed=0 ical=0 down_at=10u
.param open_at=1u window=16u
.param strobe_at={open_at+window}
.csparam window={window} strobe_at={strobe_at} ical={200n}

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

vclamp clamp_source 0 pwl(0 {closed*vdd} {open_at} {closed*vdd} {open_at+5n} 0)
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
save v(comp_buf) v(node) v(hold) i(vdac) i(vleak_node) i(vleak_hold)

* results live in the constant plot, since each analysis makes a new one
let up = 0
let down = 0
let node_leak = 0
let hold_leak = 0
let cnode = 0
let chold = 0
let low = -8n
let high = 8n
let middle = 0
let count = 0
let read_at = strobe_at + 0.4u
let stop_at = strobe_at + 0.5u

* dac currents and leakage with node and hold tied
tran 1u 20u
meas tran up_avg avg i(vdac) from=2u to=10u
meas tran down_avg avg i(vdac) from=12u to=20u
meas tran node_avg avg i(vleak_node) from=2u to=10u
meas tran hold_avg avg i(vleak_hold) from=2u to=10u
let up = up_avg
let down = -down_avg
let node_leak = node_avg
let hold_leak = hold_avg

* comparator flip over the test current, one trial per step
alterparam tie=1e15
alterparam closed=1
alterparam ical=200n
alterparam down_at=1
reset
while count lt 10
  let middle = (low + high) / 2
  alter isensor dc = $&middle
  tran 0.5u $&stop_at
  meas tran supply find v(vdda) at=0.5u
  meas tran comp_late find v(comp_buf) at=$&read_at
  if comp_late gt supply / 2
    let high = middle
  else
    let low = middle
  end
  if count eq 0
    meas tran n0 find v(node) at=1.5u
    meas tran n1 find v(node) at=2.5u
    meas tran n2 find v(node) at=3.5u
    meas tran h0 find v(hold) at=1.5u
    meas tran h1 find v(hold) at=2.5u
    meas tran h2 find v(hold) at=3.5u
    let cnode = 2 * ical * 0.99u / ((n1 - n0) - (n2 - n1))
    let chold = 2 * ical * 0.99u / ((h1 - h0) - (h2 - h1))
  end
  echo step $&count itest $&middle comp $&comp_late
  let count = count + 1
end

let flip = (low + high) / 2
let vos = (flip + node_leak - hold_leak * cnode / chold) * window / cnode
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
