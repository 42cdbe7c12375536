v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=strobe}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=pd_b}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=comp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak tail, the slow common-mode fall gives a preamp gain of 9 to 12} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {strobe switch, short L so it leaks little when off} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 um2 for 3.9 mV pelgrom, divided by the preamp gain} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M5} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {turns on last, so its offset hardly reaches the input} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {matches M7} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {resets latp in a few ns at ss_cold} 760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 170 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 200 0 0 {name=l38 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 230 0 1 {name=l39 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 720 200 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {matches M9} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 370 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 400 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 430 0 1 {name=l43 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {drains are reset too, so no decision is remembered} 760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 570 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 600 0 0 {name=l46 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 630 0 1 {name=l47 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 600 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {matches M11} 760 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 770 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 800 0 0 {name=l50 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 720 830 0 1 {name=l51 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 720 800 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {holds the precharge in power-down, static so small} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 970 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l54 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l55 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {matches M13} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l57 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l58 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum size, and the latch sees latp and latn only through these inverters so that its own switching cannot bias a decision} 760 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l62 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l63 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {minimum size, pull-ups stacked in pairs for leakage} 760 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l65 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l67 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {weak pull-up keeps the threshold low, clear of the common-mode dip} 1460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l69 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l70 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matches M15, equal load on latn} 1460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l74 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l75 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {matches M16} 1460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l77 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l78 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l79 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {matches M17} 1460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l83 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {cuts the pull-up in power-down} 1460 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l85 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l86 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l87 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {minimum size, series chain of three} 1460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l89 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l90 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l91 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {minimum size, series chain of three} 1460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l93 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum size, comp drives one kit buffer} 1460 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l97 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l98 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum size} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l101 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l102 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {forces comp low in power-down} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l106 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l107 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {minimum size, stacked with M28} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l109 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l110 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l111 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {minimum size, stacked with M27} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l113 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l114 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l115 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {pull-downs stacked, both off in power-down} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l117 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l118 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {stacked with M29} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l121 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l122 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l123 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {minimum size, stacked like M29} 2160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l125 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l126 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {stacked with M31} 2160 1440 0 0 0.15 0.15 {}

T {input pair as four units a side, placed abba. 16 um2 a side gives 1.38 mV pelgrom for the pair, the least area within the 1.5 mV budget, and w/l 25 keeps it in weak inversion} -1700 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 0 0 0 {name=M1A l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1680 -30 0 1 {name=lu1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -1720 0 0 0 {name=lu2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1680 30 0 1 {name=lu3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1680 0 0 1 {name=lu4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 0 0 0 {name=M1B l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1520 -30 0 1 {name=lu5 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -1560 0 0 0 {name=lu6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1520 30 0 1 {name=lu7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1520 0 0 1 {name=lu8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 0 0 0 {name=M1C l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1360 -30 0 1 {name=lu9 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -1400 0 0 0 {name=lu10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1360 30 0 1 {name=lu11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1360 0 0 1 {name=lu12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 0 0 0 {name=M1D l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1200 -30 0 1 {name=lu13 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -1240 0 0 0 {name=lu14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1200 30 0 1 {name=lu15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1200 0 0 1 {name=lu16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 200 0 0 {name=M2A l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1680 170 0 1 {name=lu17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -1720 200 0 0 {name=lu18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1680 230 0 1 {name=lu19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1680 200 0 1 {name=lu20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 200 0 0 {name=M2B l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1520 170 0 1 {name=lu21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -1560 200 0 0 {name=lu22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1520 230 0 1 {name=lu23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1520 200 0 1 {name=lu24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 200 0 0 {name=M2C l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1360 170 0 1 {name=lu25 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -1400 200 0 0 {name=lu26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1360 230 0 1 {name=lu27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1360 200 0 1 {name=lu28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 200 0 0 {name=M2D l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1200 170 0 1 {name=lu29 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -1240 200 0 0 {name=lu30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1200 230 0 1 {name=lu31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1200 200 0 1 {name=lu32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 400 0 0 {name=MD1 l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1680 370 0 1 {name=lu33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1720 400 0 0 {name=lu34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1680 430 0 1 {name=lu35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1680 400 0 1 {name=lu36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 400 0 0 {name=MD2 l=0.8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} -1520 370 0 1 {name=lu37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1560 400 0 0 {name=lu38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1520 430 0 1 {name=lu39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1520 400 0 1 {name=lu40 sig_type=std_logic lab=vss}
T {dummies at the ends of the input row, all terminals on vss} -1700 440 0 0 0.15 0.15 {}
