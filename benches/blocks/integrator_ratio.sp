* integrator node and hold capacitance, and the reset switch resistance
.include ../../build/spice/necia_integrator.spice
.include $ROOT/benches/sources.inc

.param vmid={vdd/2}

vdda vdda 0 {vdd}
vmid vmid 0 {vmid}
vopen clamp_open 0 0
vopen_b clamp_open_b 0 {vdd}
vshut clamp_shut 0 {vdd}
vshut_b clamp_shut_b 0 0

* node driven with the sensor on it, hold at mid-rail
vnode node_a 0 dc {vmid} ac 1
vhold_dc hold_a 0 {vmid}
xsensor_a node_a vmid bench_sensor current=0
xnode vdda 0 node_a hold_a vmid clamp_open clamp_open_b necia_integrator

* hold driven, node at mid-rail
vnode_dc node_b 0 {vmid}
vhold hold_b 0 dc {vmid} ac 1
xhold vdda 0 node_b hold_b vmid clamp_open clamp_open_b necia_integrator

* one capacitor unit alone, for the wiring and devices
vunit unit 0 dc {vmid} ac 1
xunit unit 0 cap_cmim w=28.8e-6 l=28.8e-6 m=1

* clamp closed with 40 nA into each input
xshut vdda 0 node_c hold_c vmid clamp_shut clamp_shut_b necia_integrator
inode vmid node_c 40n
ihold vmid hold_c 40n

.control
set num_threads=1
op
let r_on_node_kohm = (v(node_c) - v(vmid)) / 40n / 1e3
let r_on_hold_kohm = (v(hold_c) - v(vmid)) / 40n / 1e3
echo r_on_node_kohm = $&r_on_node_kohm
echo r_on_hold_kohm = $&r_on_hold_kohm
ac lin 1 10k 10k
let omega = 2 * pi * 10k
let c_node = -imag(i(vnode)) / omega
let c_hold = -imag(i(vhold)) / omega
let c_unit = -imag(i(vunit)) / omega
let c_node_pf = real(c_node) * 1e12 - 5
let c_hold_pf = real(c_hold) * 1e12
let node_wiring_ff = (real(c_node) - 5p - 4 * real(c_unit)) * 1e15
let hold_wiring_ff = (real(c_hold) - 8 * real(c_unit)) * 1e15
let hold_ratio = real(c_hold) / real(c_node)
echo c_node_pf = $&c_node_pf
echo c_hold_pf = $&c_hold_pf
echo node_wiring_ff = $&node_wiring_ff
echo hold_wiring_ff = $&hold_wiring_ff
echo hold_ratio = $&hold_ratio
.endc
.end
