v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {node capacitor} -40 -200 0 0 0.3 0.3 {}
T {hold capacitor, twice the on-chip node
to equal node, sensor and wiring} 160 -200 0 0 0.3 0.3 {}
T {reset switches, identical for node and hold} -40 60 0 0 0.3 0.3 {}
T {long L: conducts at mid-rail from 1.0 V,
5.5 kohm at ss_cold} -40 300 0 0 0.2 0.2 {}
T {estimated wiring} 560 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=node}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vmid}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=clamp}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=clamp_b}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l3 lab=hold}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 -120 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l5 lab=hold}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -120 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -120 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l9 lab=hold}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=node}
C {devices/lab_pin.sym} -20 180 0 0 {name=l12 lab=clamp}
C {devices/lab_pin.sym} 20 210 0 0 {name=l13 lab=vmid}
C {devices/lab_pin.sym} 20 180 2 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 220 150 0 0 {name=l15 lab=vmid}
C {devices/lab_pin.sym} 180 180 0 0 {name=l16 lab=clamp_b}
C {devices/lab_pin.sym} 220 210 0 0 {name=l17 lab=node}
C {devices/lab_pin.sym} 220 180 2 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 420 150 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 380 180 0 0 {name=l20 lab=clamp}
C {devices/lab_pin.sym} 420 210 0 0 {name=l21 lab=vmid}
C {devices/lab_pin.sym} 420 180 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 150 0 0 {name=l23 lab=vmid}
C {devices/lab_pin.sym} 580 180 0 0 {name=l24 lab=clamp_b}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25 lab=hold}
C {devices/lab_pin.sym} 620 180 2 0 {name=l26 lab=vdda}
