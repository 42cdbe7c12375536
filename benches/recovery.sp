* necia decision one trial after a full-scale residue, mid-rail still recovering from the clamp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* the first trial runs code 32 against 10 nA, a net 20 nA into the node. The second runs
* code 96 against the same input, offset from its level by margin lsb
.param margin=0.1
.param awake=20u
.param first={awake} second={first+136u}
.param sensor={(32+margin)*0.3125n}
.csparam first={first} second={second} side={margin}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* awake from the start, the clamp closed until the first trial
vpd pd_source 0 0
rpd pd_source pd_in 1k
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1
venable iref_en 0 {vdd}
xreference vdda iref iref_en bench_reference

* clamp opens at each trial's slot 0 and closes half a clock after its strobe
vclamp clamp_source 0 pwl(0 {vdd} {first} {vdd} {first+5n} 0 {first+128.5u} 0 {first+128.5u+5n} {vdd}
+ {second} {vdd} {second+5n} 0 {second+128.5u} 0 {second+128.5u+5n} {vdd})
rclamp clamp_source clamp_in 1k
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

vstrobe strobe_source 0 pwl(0 0 {first+128u} 0 {first+128u+5n} {vdd} {first+128.5u-10n} {vdd}
+ {first+128.5u-5n} 0 {second+128u} 0 {second+128u+5n} {vdd} {second+128.5u-10n} {vdd} {second+128.5u-5n} 0)
rstrobe strobe_source strobe_in 1k
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* ddpm sequences: code 32 sinks in the slots n = 2 mod 4, code 96 in every slot but n = 0 mod 4.
* Each pulse crosses mid-supply a whole number of slots apart, whatever its edge
.param dpm_edge=2n
vcode32 dpm_mid 0 pulse(0 {vdd} {first+2u} {dpm_edge} {dpm_edge} {1u-dpm_edge} 4u 32)
vcode96 dpm_source dpm_mid pulse(0 {vdd} {second+1u} {dpm_edge} {dpm_edge} {3u-dpm_edge} 4u 32)
rdpm dpm_source dpm_in 1k
xbdpm dpm dpm_in vddd 0 sg13g2_buf_1

* sensor
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current={sensor}

* blocks
xbias vdda 0 iref pd pd_b ibn ibp vcasn vcasp necia_bias
xdac vdda 0 ibn ibp vcasn vcasp dpm pd pd_b node vmid necia_dac
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xcmp vdda 0 node hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
let first_end = first + 128u - 20n
let first_read = first + 128.3u
let second_end = second + 128u - 20n
let second_read = second + 128.3u
let before = first - 1u
save v(node) v(hold) v(vmid) v(comp_buf) v(vdda)
tran 0.5u 300u 0 1u
meas tran node_first find v(node) at=$&first_end
meas tran hold_first find v(hold) at=$&first_end
meas tran decided_first find v(comp_buf) at=$&first_read
meas tran vmid_before find v(vmid) at=$&before
meas tran vmid_release find v(vmid) at=$&second
meas tran node_second find v(node) at=$&second_end
meas tran hold_second find v(hold) at=$&second_end
meas tran decided_second find v(comp_buf) at=$&second_read
meas tran supply find v(vdda) at=$&second_read
let margin = side
print margin node_first hold_first decided_first vmid_before vmid_release node_second hold_second decided_second supply > recovery.txt
.endc
.end
