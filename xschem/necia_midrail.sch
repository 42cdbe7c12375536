v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always on: 24 equal segments of 0.5 x 45 um, 3.5 Mohm at tt, so that 20 nA into vmid
moves it by about 24 mV at ss_cold; its lower half stays on vss in power-down} 140 -340 0 0 0.3 0.3 {}
T {supply cuts on pd, stacked for leakage (0.6 nA a path at ff_hot);
0.8 um wide, so that the drop moves vmid by under 1 mV} -60 -340 0 0 0.3 0.3 {}
T {stiff divider: 16 equal segments, 2.3 Mohm at tt, in only while clamp is high and pd low,
for the clamp's charge share and the wake-up; cut at both ends, since its lower half
would otherwise load vmid} 140 60 0 0 0.3 0.3 {}
T {decoupling, eight units of 28.8 um, since magic draws one cap_cmim at most 30 um a side} 140 380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=pd_b}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=clamp}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=clamp_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=vmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=top_on1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=top_on1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=top_on}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l8 lab=vdda}
C {sg13g2_pr/rhigh.sym} 200 -120 0 0 {name=R1 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l9 lab=top_on}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l10 lab=upper_on1}
C {sg13g2_pr/rhigh.sym} 300 -120 0 0 {name=R2 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l11 lab=upper_on1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l12 lab=upper_on2}
C {sg13g2_pr/rhigh.sym} 400 -120 0 0 {name=R3 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l13 lab=upper_on2}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l14 lab=upper_on3}
C {sg13g2_pr/rhigh.sym} 500 -120 0 0 {name=R4 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l15 lab=upper_on3}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l16 lab=upper_on4}
C {sg13g2_pr/rhigh.sym} 600 -120 0 0 {name=R5 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l17 lab=upper_on4}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l18 lab=upper_on5}
C {sg13g2_pr/rhigh.sym} 700 -120 0 0 {name=R6 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l19 lab=upper_on5}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l20 lab=upper_on6}
C {sg13g2_pr/rhigh.sym} 800 -120 0 0 {name=R7 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l21 lab=upper_on6}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l22 lab=upper_on7}
C {sg13g2_pr/rhigh.sym} 900 -120 0 0 {name=R8 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l23 lab=upper_on7}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l24 lab=upper_on8}
C {sg13g2_pr/rhigh.sym} 1000 -120 0 0 {name=R9 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l25 lab=upper_on8}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l26 lab=upper_on9}
C {sg13g2_pr/rhigh.sym} 1100 -120 0 0 {name=R10 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l27 lab=upper_on9}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l28 lab=upper_on10}
C {sg13g2_pr/rhigh.sym} 1200 -120 0 0 {name=R11 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l29 lab=upper_on10}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l30 lab=upper_on11}
C {sg13g2_pr/rhigh.sym} 1300 -120 0 0 {name=R12 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l31 lab=upper_on11}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l32 lab=vmid}
C {sg13g2_pr/rhigh.sym} 1400 -120 0 0 {name=R13 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l33 lab=vmid}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l34 lab=lower_on1}
C {sg13g2_pr/rhigh.sym} 1500 -120 0 0 {name=R14 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l35 lab=lower_on1}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l36 lab=lower_on2}
C {sg13g2_pr/rhigh.sym} 1600 -120 0 0 {name=R15 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=l37 lab=lower_on2}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l38 lab=lower_on3}
C {sg13g2_pr/rhigh.sym} 1700 -120 0 0 {name=R16 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l39 lab=lower_on3}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l40 lab=lower_on4}
C {sg13g2_pr/rhigh.sym} 1800 -120 0 0 {name=R17 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -150 0 0 {name=l41 lab=lower_on4}
C {devices/lab_pin.sym} 1800 -90 0 0 {name=l42 lab=lower_on5}
C {sg13g2_pr/rhigh.sym} 1900 -120 0 0 {name=R18 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l43 lab=lower_on5}
C {devices/lab_pin.sym} 1900 -90 0 0 {name=l44 lab=lower_on6}
C {sg13g2_pr/rhigh.sym} 2000 -120 0 0 {name=R19 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l45 lab=lower_on6}
C {devices/lab_pin.sym} 2000 -90 0 0 {name=l46 lab=lower_on7}
C {sg13g2_pr/rhigh.sym} 2100 -120 0 0 {name=R20 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -150 0 0 {name=l47 lab=lower_on7}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l48 lab=lower_on8}
C {sg13g2_pr/rhigh.sym} 2200 -120 0 0 {name=R21 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -150 0 0 {name=l49 lab=lower_on8}
C {devices/lab_pin.sym} 2200 -90 0 0 {name=l50 lab=lower_on9}
C {sg13g2_pr/rhigh.sym} 2300 -120 0 0 {name=R22 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l51 lab=lower_on9}
C {devices/lab_pin.sym} 2300 -90 0 0 {name=l52 lab=lower_on10}
C {sg13g2_pr/rhigh.sym} 2400 -120 0 0 {name=R23 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -150 0 0 {name=l53 lab=lower_on10}
C {devices/lab_pin.sym} 2400 -90 0 0 {name=l54 lab=lower_on11}
C {sg13g2_pr/rhigh.sym} 2500 -120 0 0 {name=R24 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -150 0 0 {name=l55 lab=lower_on11}
C {devices/lab_pin.sym} 2500 -90 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 90 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 20 150 0 0 {name=l58 lab=top_stiff1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 20 120 2 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 210 0 0 {name=l61 lab=top_stiff1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l62 lab=top_stiff2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l63 lab=pd}
C {devices/lab_pin.sym} 20 240 2 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 330 0 0 {name=l65 lab=top_stiff2}
C {devices/lab_pin.sym} 20 390 0 0 {name=l66 lab=top_stiff}
C {devices/lab_pin.sym} -20 360 0 0 {name=l67 lab=clamp_b}
C {devices/lab_pin.sym} 20 360 2 0 {name=l68 lab=vdda}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=R25 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l69 lab=top_stiff}
C {devices/lab_pin.sym} 200 230 0 0 {name=l70 lab=upper_stiff1}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R26 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l71 lab=upper_stiff1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l72 lab=upper_stiff2}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R27 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l73 lab=upper_stiff2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l74 lab=upper_stiff3}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=R28 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l75 lab=upper_stiff3}
C {devices/lab_pin.sym} 500 230 0 0 {name=l76 lab=upper_stiff4}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R29 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l77 lab=upper_stiff4}
C {devices/lab_pin.sym} 600 230 0 0 {name=l78 lab=upper_stiff5}
C {sg13g2_pr/rhigh.sym} 700 200 0 0 {name=R30 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l79 lab=upper_stiff5}
C {devices/lab_pin.sym} 700 230 0 0 {name=l80 lab=upper_stiff6}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R31 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l81 lab=upper_stiff6}
C {devices/lab_pin.sym} 800 230 0 0 {name=l82 lab=upper_stiff7}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=R32 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l83 lab=upper_stiff7}
C {devices/lab_pin.sym} 900 230 0 0 {name=l84 lab=vmid}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=R33 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l85 lab=vmid}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l86 lab=lower_stiff1}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=R34 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l87 lab=lower_stiff1}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l88 lab=lower_stiff2}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R35 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l89 lab=lower_stiff2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l90 lab=lower_stiff3}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=R36 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l91 lab=lower_stiff3}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l92 lab=lower_stiff4}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=R37 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l93 lab=lower_stiff4}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l94 lab=lower_stiff5}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=R38 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l95 lab=lower_stiff5}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l96 lab=lower_stiff6}
C {sg13g2_pr/rhigh.sym} 1600 200 0 0 {name=R39 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l97 lab=lower_stiff6}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l98 lab=lower_stiff7}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=R40 w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l99 lab=lower_stiff7}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l100 lab=bottom_stiff}
T {bottom cut while the clamp is open or pd is high} 1840 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l101 lab=bottom_stiff}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l102 lab=bottom_stiff1}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l103 lab=clamp}
C {devices/lab_pin.sym} 1920 200 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l105 lab=bottom_stiff1}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l107 lab=pd_b}
C {devices/lab_pin.sym} 1920 320 2 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=C1 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 450 0 0 {name=l109 lab=vmid}
C {devices/lab_pin.sym} 200 510 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 480 0 0 {name=C2 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 0 {name=l111 lab=vmid}
C {devices/lab_pin.sym} 360 510 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=C3 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l113 lab=vmid}
C {devices/lab_pin.sym} 520 510 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 480 0 0 {name=C4 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 450 0 0 {name=l115 lab=vmid}
C {devices/lab_pin.sym} 680 510 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=C5 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 450 0 0 {name=l117 lab=vmid}
C {devices/lab_pin.sym} 840 510 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=C6 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l119 lab=vmid}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 480 0 0 {name=C7 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l121 lab=vmid}
C {devices/lab_pin.sym} 1160 510 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 480 0 0 {name=C8 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l123 lab=vmid}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l124 lab=vss}
