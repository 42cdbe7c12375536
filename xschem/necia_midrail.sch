v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply cut, stacked for leakage} -60 -330 0 0 0.3 0.3 {}
T {rhigh divider, 1,765 squares in 16 segments:
2.4 Mohm, 0.5 uA at 1.2 V} 140 -330 0 0 0.3 0.3 {}
T {decoupling} 1900 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=top1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=top1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=top}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l8 lab=vdda}
C {sg13g2_pr/rhigh.sym} 200 -120 0 0 {name=R1 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l10 lab=upper1}
C {sg13g2_pr/rhigh.sym} 300 -120 0 0 {name=R2 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l11 lab=upper1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l12 lab=upper2}
C {sg13g2_pr/rhigh.sym} 400 -120 0 0 {name=R3 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l13 lab=upper2}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l14 lab=upper3}
C {sg13g2_pr/rhigh.sym} 500 -120 0 0 {name=R4 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l15 lab=upper3}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l16 lab=upper4}
C {sg13g2_pr/rhigh.sym} 600 -120 0 0 {name=R5 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l17 lab=upper4}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l18 lab=upper5}
C {sg13g2_pr/rhigh.sym} 700 -120 0 0 {name=R6 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l19 lab=upper5}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l20 lab=upper6}
C {sg13g2_pr/rhigh.sym} 800 -120 0 0 {name=R7 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l21 lab=upper6}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l22 lab=upper7}
C {sg13g2_pr/rhigh.sym} 900 -120 0 0 {name=R8 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l23 lab=upper7}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l24 lab=vmid}
C {sg13g2_pr/rhigh.sym} 1000 -120 0 0 {name=R9 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l25 lab=vmid}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l26 lab=lower1}
C {sg13g2_pr/rhigh.sym} 1100 -120 0 0 {name=R10 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l27 lab=lower1}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l28 lab=lower2}
C {sg13g2_pr/rhigh.sym} 1200 -120 0 0 {name=R11 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l29 lab=lower2}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l30 lab=lower3}
C {sg13g2_pr/rhigh.sym} 1300 -120 0 0 {name=R12 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l31 lab=lower3}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l32 lab=lower4}
C {sg13g2_pr/rhigh.sym} 1400 -120 0 0 {name=R13 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l33 lab=lower4}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l34 lab=lower5}
C {sg13g2_pr/rhigh.sym} 1500 -120 0 0 {name=R14 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l35 lab=lower5}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l36 lab=lower6}
C {sg13g2_pr/rhigh.sym} 1600 -120 0 0 {name=R15 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -150 0 0 {name=l37 lab=lower6}
C {devices/lab_pin.sym} 1600 -90 0 0 {name=l38 lab=lower7}
C {sg13g2_pr/rhigh.sym} 1700 -120 0 0 {name=R16 w=0.5e-6 l=50.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l39 lab=lower7}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -120 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l41 lab=vmid}
C {devices/lab_pin.sym} 1900 -90 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2060 -120 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -150 0 0 {name=l43 lab=vmid}
C {devices/lab_pin.sym} 2060 -90 0 0 {name=l44 lab=vss}
