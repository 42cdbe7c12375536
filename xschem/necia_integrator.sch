v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
to equal node, sensor and wiring} 160 -200 0 0 0.3 0.3 {}
T {node capacitor, four units of 28.8 um, since magic draws one cap_cmim at most 30 um a side} -40 -360 0 0 0.3 0.3 {}
T {hold capacitor, eight units, equal to the node and the 5 pF sensor} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -280 0 0 {name=C1 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=lc1 lab=node}
C {devices/lab_pin.sym} 0 -250 0 0 {name=lc2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -280 0 0 {name=C2 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -310 0 0 {name=lc3 lab=node}
C {devices/lab_pin.sym} 160 -250 0 0 {name=lc4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 -280 0 0 {name=C3 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 0 {name=lc5 lab=node}
C {devices/lab_pin.sym} 320 -250 0 0 {name=lc6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -280 0 0 {name=C4 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -310 0 0 {name=lc7 lab=node}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lc8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C5 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=lc9 lab=hold}
C {devices/lab_pin.sym} 0 -90 0 0 {name=lc10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -120 0 0 {name=C6 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -150 0 0 {name=lc11 lab=hold}
C {devices/lab_pin.sym} 160 -90 0 0 {name=lc12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 -120 0 0 {name=C7 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 0 {name=lc13 lab=hold}
C {devices/lab_pin.sym} 320 -90 0 0 {name=lc14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=C8 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -150 0 0 {name=lc15 lab=hold}
C {devices/lab_pin.sym} 480 -90 0 0 {name=lc16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 -120 0 0 {name=C9 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -150 0 0 {name=lc17 lab=hold}
C {devices/lab_pin.sym} 640 -90 0 0 {name=lc18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -120 0 0 {name=C10 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -150 0 0 {name=lc19 lab=hold}
C {devices/lab_pin.sym} 800 -90 0 0 {name=lc20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -120 0 0 {name=C11 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -150 0 0 {name=lc21 lab=hold}
C {devices/lab_pin.sym} 960 -90 0 0 {name=lc22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 -120 0 0 {name=C12 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=lc23 lab=hold}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=lc24 lab=vss}
T {reset switches, identical for node and hold} -40 60 0 0 0.3 0.3 {}
T {long L: conducts at mid-rail from 1.0 V,
4.8 kohm at ss_cold} -40 300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=node}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vmid}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=clamp}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=clamp_b}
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
