* necia mid-rail for the model: divider level, Thevenin resistance and capacitance at vmid
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

.param load=40n
.csparam load={load} supply={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* pd low and the clamp open, through kit buffers on vddd
vpd pd_in 0 0
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1
vclamp clamp_in 0 0
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

* The mid-rail's clamp has its own buffers, raised for the clamp figures alone, so that those
* hold the stiff divider without the node and hold, which the model shares at the clamp itself
vclamp_mid clamp_mid_in 0 0
xbcl_mid clamp_mid clamp_mid_in vddd 0 sg13g2_buf_1
xicl_mid clamp_mid_b clamp_mid_in vddd 0 sg13g2_inv_1

* The divider with the clamp switches on vmid. The hold is parked like the node, through
* 1 Gohm to the sensor's return, because a floating hold leaves the operating point undefined
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current=0
rpark hold sensor_return 1g
xmid vdda 0 pd pd_b clamp_mid clamp_mid_b vmid necia_midrail
xint vdda 0 node hold vmid clamp clamp_b necia_integrator

* test current into vmid
iload 0 vmid dc 0 ac 0

* a copy of the bench sensor with 0.1 V across it, for its resistance
vsensor_test sensor_test 0 0.1
xsensor_test sensor_test 0 bench_sensor current=0

.option method=gear reltol=1e-4
.control
set num_threads=1

* results are kept in the constant plot, since each analysis makes a new one
let mid_low = 0
let mid_zero = 0
let mid_high = 0
let return_level = 0
let sensor_resistance = 0
let mid_conductance = 0
let mid_capacitance = 0
let mid_conductance_clamp = 0
let mid_capacitance_clamp = 0
let omega = 2 * pi * 10k

* vmid with the load current out, none and in
let low = -load
dc iload $&low $&load $&load
let mid_low = v(vmid)[0]
let mid_zero = v(vmid)[1]
let mid_high = v(vmid)[2]
let return_level = v(sensor_return)[1]
let sensor_resistance = -0.1 / i(vsensor_test)[1]

* 1 A at 10 kHz into vmid, no load current
alter iload acmag = 1
ac lin 1 10k 10k
let mid_conductance = real(1 / v(vmid))
let mid_capacitance = imag(1 / v(vmid)) / omega

* the same with the stiff divider in
alter vclamp_mid dc = $&supply
ac lin 1 10k 10k
let mid_conductance_clamp = real(1 / v(vmid))
let mid_capacitance_clamp = imag(1 / v(vmid)) / omega

setplot const
print mid_low mid_zero mid_high mid_conductance mid_capacitance mid_conductance_clamp mid_capacitance_clamp load return_level sensor_resistance supply > midrail.txt
.endc
.end
