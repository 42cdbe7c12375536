* necia comparator noise for the model: input-referred density of the loaded comparator and its integration time
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* of a decision is an estimate. A transient of the loaded comparator gives the integration time,
* from the strobe edge until the latch starts to regenerate, and the level that the input pair's
* drains pass half way through it. The .noise analysis then runs with the strobe high and those
* drains held at that level, so that the input pair amplifies as it does while it integrates.
* At the plain operating point with the strobe high the latch conducts, the drains sit a few mV
* above the tail and the pair is in triode. characterise.tcl integrates the input-referred
* density from 1 kHz to 1/(2 t_int)

* the strobe rises later on a rerun
.param strobe_at=20n
.param stop_at={strobe_at+100n}
.csparam strobe_at={strobe_at} stop_at={stop_at} supply={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic levels through kit buffers on vddd, the clamp open
vpd pd_in 0 0
xbpd pd pd_in vddd 0 sg13g2_buf_1
xipd pd_b pd_in vddd 0 sg13g2_inv_1
vclamp clamp_in 0 0
xbcl clamp clamp_in vddd 0 sg13g2_buf_1
xicl clamp_b clamp_in vddd 0 sg13g2_inv_1

* the strobe rises once in the transient and is held high for the noise analysis
vstrobe_held strobe_source strobe_pulse dc 0
vstrobe strobe_pulse 0 pulse(0 {vdd} {strobe_at} 5n 5n 400n 1u)
rstrobe strobe_source strobe_in 1k
xbstb strobe strobe_in vddd 0 sg13g2_buf_1

* Node and hold are parked at the sensor's return through noiseless 1 Mohm, which only sets
* the operating point. Above 15 kHz both are loaded by their own capacitors, as at a decision
vreturn sensor_return 0 {vdd/2}
xsensor node sensor_return bench_sensor current=0
rpark_node node sensor_return 1meg noisy=0
rpark_hold hold sensor_return 1meg noisy=0

* vin is the reference of the input-referred noise, a 0 V source between node and inp
vin inp node dc 0 ac 1

* The input pair's drains are held through noiseless 1 kohm for the noise analysis only.
* In the transient the resistors are 1e15 ohm
vdp_held dp_level 0 dc {vdd}
rdp_held dp_level xcmp.dp 1e15 noisy=0
vdn_held dn_level 0 dc {vdd}
rdn_held dn_level xcmp.dn 1e15 noisy=0

* blocks
xmid vdda 0 pd pd_b clamp clamp_b vmid necia_midrail
xint vdda 0 node hold vmid clamp clamp_b necia_integrator
xcmp vdda 0 inp hold strobe pd pd_b comp necia_comparator
xbcmp comp_buf comp vddd 0 sg13g2_buf_1

* KLU gives wrong .noise results in this ngspice, so the solver is named
.option method=gear reltol=1e-4 sparse
.control
set num_threads=1

* results are kept in the constant plot, since each analysis makes a new one
let strobe_mid = 0
let latch_start = 0
let drain_level = 0
let drain_current = 0
let drain_split = 0
let input_level = 0

* integration time: from the strobe at half supply until the latch's common mode has
* fallen by a tenth of the supply, which it does only once the latch conducts
save v(strobe) v(xcmp.latp) v(xcmp.latn) v(xcmp.dp) v(xcmp.dn)
tran 0.1n $&stop_at
let half = supply / 2
let latch_mean = (v(xcmp.latp) + v(xcmp.latn)) / 2
let drain_mean = (v(xcmp.dp) + v(xcmp.dn)) / 2
let latch_threshold = 0.9 * supply
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran latch_fall when latch_mean=$&latch_threshold fall=1
let halfway = (strobe_rise + latch_fall) / 2
meas tran drain_halfway find drain_mean at=$&halfway
let strobe_mid = strobe_rise
let latch_start = latch_fall
let drain_level = drain_halfway

* strobe high, drains held, inputs balanced, every vector saved again
delete all
alter vstrobe_held dc = $&supply
alter vdp_held dc = $&drain_level
alter vdn_held dc = $&drain_level
alter rdp_held = 1k
alter rdn_held = 1k
op
let drain_current = (i(vdp_held) + i(vdn_held)) / 2
let drain_split = v(xcmp.dp) - v(xcmp.dn)
let input_level = v(inp)

* input-referred density, 20 points a decade
noise v(xcmp.dp, xcmp.dn) vin dec 20 1k 10g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.wave inoise_spectrum

setplot const
print strobe_mid latch_start drain_level drain_current drain_split input_level supply > noise.txt
.endc
.end
