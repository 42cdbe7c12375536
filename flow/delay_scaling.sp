* kit gate delay at 1.0 v against the slow liberty's 1.08 v 125 c, ss devices
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param supply=1.08

vdd vdd 0 {supply}
vin in 0 pulse(0 {supply} 1n 100p 100p 5n 10n)

* inverter chain, fanout of 4
xi1 i1 in vdd 0 sg13g2_inv_1
xi2 i2 i1 vdd 0 sg13g2_inv_1
xi3 i3 i2 vdd 0 sg13g2_inv_1
xi4 i4 i3 vdd 0 sg13g2_inv_1
xi5 i5 i4 vdd 0 sg13g2_inv_1
xi6 i6 i5 vdd 0 sg13g2_inv_1
xi7 i7 i6 vdd 0 sg13g2_inv_1
xi8 i8 i7 vdd 0 sg13g2_inv_1
xl2a l2a i2 vdd 0 sg13g2_inv_1
xl2b l2b i2 vdd 0 sg13g2_inv_1
xl2c l2c i2 vdd 0 sg13g2_inv_1
xl3a l3a i3 vdd 0 sg13g2_inv_1
xl3b l3b i3 vdd 0 sg13g2_inv_1
xl3c l3c i3 vdd 0 sg13g2_inv_1
xl4a l4a i4 vdd 0 sg13g2_inv_1
xl4b l4b i4 vdd 0 sg13g2_inv_1
xl4c l4c i4 vdd 0 sg13g2_inv_1
xl5a l5a i5 vdd 0 sg13g2_inv_1
xl5b l5b i5 vdd 0 sg13g2_inv_1
xl5c l5c i5 vdd 0 sg13g2_inv_1
xl6a l6a i6 vdd 0 sg13g2_inv_1
xl6b l6b i6 vdd 0 sg13g2_inv_1
xl6c l6c i6 vdd 0 sg13g2_inv_1

* nand2 chain, fanout of 3, as on the synthesised logic's longest paths
xn1 n1 in vdd vdd 0 sg13g2_nand2_1
xn2 n2 n1 vdd vdd 0 sg13g2_nand2_1
xn3 n3 n2 vdd vdd 0 sg13g2_nand2_1
xn4 n4 n3 vdd vdd 0 sg13g2_nand2_1
xn5 n5 n4 vdd vdd 0 sg13g2_nand2_1
xn6 n6 n5 vdd vdd 0 sg13g2_nand2_1
xn7 n7 n6 vdd vdd 0 sg13g2_nand2_1
xm2a m2a n2 vdd vdd 0 sg13g2_nand2_1
xm2b m2b n2 vdd vdd 0 sg13g2_nand2_1
xm3a m3a n3 vdd vdd 0 sg13g2_nand2_1
xm3b m3b n3 vdd vdd 0 sg13g2_nand2_1
xm4a m4a n4 vdd vdd 0 sg13g2_nand2_1
xm4b m4b n4 vdd vdd 0 sg13g2_nand2_1
xm5a m5a n5 vdd vdd 0 sg13g2_nand2_1
xm5b m5b n5 vdd vdd 0 sg13g2_nand2_1
xm6a m6a n6 vdd vdd 0 sg13g2_nand2_1
xm6b m6b n6 vdd vdd 0 sg13g2_nand2_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

* mean of rising and falling over four stages, i2 to i6 and n2 to n6
define stage_ps(rise, fall) (rise + fall) / 8 * 1e12

* the slow liberty's condition, then 1.0 v hot and cold; reset clears the temperature
option temp=125
tran 5p 12n
meas tran inv_rise trig v(i2) val=0.54 rise=1 targ v(i6) val=0.54 rise=1
meas tran inv_fall trig v(i2) val=0.54 fall=1 targ v(i6) val=0.54 fall=1
meas tran nand_rise trig v(n2) val=0.54 rise=1 targ v(n6) val=0.54 rise=1
meas tran nand_fall trig v(n2) val=0.54 fall=1 targ v(n6) val=0.54 fall=1
let inv_ps = stage_ps(inv_rise, inv_fall)
let nand_ps = stage_ps(nand_rise, nand_fall)
echo inv_1v08_125c_ps = $&inv_ps
echo nand_1v08_125c_ps = $&nand_ps

alterparam supply=1.0
reset
option temp=125
tran 5p 12n
meas tran inv_rise trig v(i2) val=0.5 rise=1 targ v(i6) val=0.5 rise=1
meas tran inv_fall trig v(i2) val=0.5 fall=1 targ v(i6) val=0.5 fall=1
meas tran nand_rise trig v(n2) val=0.5 rise=1 targ v(n6) val=0.5 rise=1
meas tran nand_fall trig v(n2) val=0.5 fall=1 targ v(n6) val=0.5 fall=1
let inv_ps = stage_ps(inv_rise, inv_fall)
let nand_ps = stage_ps(nand_rise, nand_fall)
echo inv_1v0_125c_ps = $&inv_ps
echo nand_1v0_125c_ps = $&nand_ps

reset
option temp=0
tran 5p 12n
meas tran inv_rise trig v(i2) val=0.5 rise=1 targ v(i6) val=0.5 rise=1
meas tran inv_fall trig v(i2) val=0.5 fall=1 targ v(i6) val=0.5 fall=1
meas tran nand_rise trig v(n2) val=0.5 rise=1 targ v(n6) val=0.5 rise=1
meas tran nand_fall trig v(n2) val=0.5 fall=1 targ v(n6) val=0.5 fall=1
let inv_ps = stage_ps(inv_rise, inv_fall)
let nand_ps = stage_ps(nand_rise, nand_fall)
echo inv_1v0_0c_ps = $&inv_ps
echo nand_1v0_0c_ps = $&nand_ps
.endc
.end
