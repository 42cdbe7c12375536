v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -2000 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -400 -1960 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -1920 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -1880 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -1840 0 0 {name=p_pd_b lab=pd_b}
C {devices/iopin.sym} -400 -1800 0 0 {name=p_ibn lab=ibn}
C {devices/iopin.sym} -400 -1760 0 0 {name=p_ibp lab=ibp}
C {devices/iopin.sym} -400 -1720 0 0 {name=p_vcasn lab=vcasn}
C {devices/iopin.sym} -400 -1680 0 0 {name=p_vcasp lab=vcasp}
T {N1: reference diode} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1_1 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nn1_1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 of 6 in series, long stack for matching} 40 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1_2 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=nn1_2}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=nn1_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 of 6 in series, long stack for matching} 460 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1_3 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nn1_3}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=nn1_2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3 of 6 in series, long stack for matching} 880 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1_4 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=nn1_4}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=nn1_3}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 of 6 in series, long stack for matching} 1300 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN1_5 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=nn1_5}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=nn1_4}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 of 6 in series, long stack for matching} 1720 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN1_6 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=nn1_6}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 sig_type=std_logic lab=nn1_5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {6 of 6 in series, long stack for matching} 2140 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MN1_T l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l26 sig_type=std_logic lab=nn1_6}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2560 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MN1_C1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 sig_type=std_logic lab=nn1_c1}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l31 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {two short devices in series leak less than one long one} 2980 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1_C2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l34 sig_type=std_logic lab=nn1_c1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l35 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {diode-connected cascode on iref, same as the output cascodes} 40 194 0 0 0.2 0.2 {}
T {N2: ibn output, 100 nA} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN2_1 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 20 290 0 0 {name=l37 sig_type=std_logic lab=nn2_1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 40 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MN2_2 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 440 290 0 0 {name=l41 sig_type=std_logic lab=nn2_2}
C {devices/lab_pin.sym} 440 350 0 0 {name=l42 sig_type=std_logic lab=nn2_1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l43 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 320 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 460 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MN2_3 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 860 290 0 0 {name=l45 sig_type=std_logic lab=nn2_3}
C {devices/lab_pin.sym} 860 350 0 0 {name=l46 sig_type=std_logic lab=nn2_2}
C {devices/lab_pin.sym} 820 320 0 0 {name=l47 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {3 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 880 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MN2_4 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l49 sig_type=std_logic lab=nn2_4}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l50 sig_type=std_logic lab=nn2_3}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l51 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {4 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 1300 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MN2_5 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l53 sig_type=std_logic lab=nn2_5}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l54 sig_type=std_logic lab=nn2_4}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l55 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {5 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 1720 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MN2_6 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l57 sig_type=std_logic lab=nn2_6}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l58 sig_type=std_logic lab=nn2_5}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l59 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l60 sig_type=std_logic lab=vss}
T {6 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 2140 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MN2_T l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l61 sig_type=std_logic lab=nn2_t}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l62 sig_type=std_logic lab=nn2_6}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l63 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2560 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 320 0 0 {name=MN2_C1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2960 290 0 0 {name=l65 sig_type=std_logic lab=nn2_c1}
C {devices/lab_pin.sym} 2960 350 0 0 {name=l66 sig_type=std_logic lab=nn2_t}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l67 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {two short devices in series leak less than one long one} 2980 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN2_C2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l69 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 510 0 0 {name=l70 sig_type=std_logic lab=nn2_c1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l71 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 480 0 0 {name=l72 sig_type=std_logic lab=vss}
T {holds the top drain at the reference's, cuts the stack off in power-down} 40 514 0 0 0.2 0.2 {}
T {N3: pmos diode feed, 100 nA} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN3_1 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 20 610 0 0 {name=l73 sig_type=std_logic lab=nn3_1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l75 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 640 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 40 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MN3_2 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 440 610 0 0 {name=l77 sig_type=std_logic lab=nn3_2}
C {devices/lab_pin.sym} 440 670 0 0 {name=l78 sig_type=std_logic lab=nn3_1}
C {devices/lab_pin.sym} 400 640 0 0 {name=l79 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 640 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 460 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MN3_3 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 860 610 0 0 {name=l81 sig_type=std_logic lab=nn3_3}
C {devices/lab_pin.sym} 860 670 0 0 {name=l82 sig_type=std_logic lab=nn3_2}
C {devices/lab_pin.sym} 820 640 0 0 {name=l83 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 640 0 0 {name=l84 sig_type=std_logic lab=vss}
T {3 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 880 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MN3_4 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 1280 610 0 0 {name=l85 sig_type=std_logic lab=nn3_4}
C {devices/lab_pin.sym} 1280 670 0 0 {name=l86 sig_type=std_logic lab=nn3_3}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l87 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 1300 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MN3_5 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l89 sig_type=std_logic lab=nn3_5}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l90 sig_type=std_logic lab=nn3_4}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l91 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l92 sig_type=std_logic lab=vss}
T {5 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 1720 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MN3_6 l=10u w=5.035u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.712p ad=1.712p ps=10.75u pd=10.75u}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l93 sig_type=std_logic lab=nn3_6}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l94 sig_type=std_logic lab=nn3_5}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l95 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l96 sig_type=std_logic lab=vss}
T {6 of 6 in series, 0.7 % wider than N1, returns the current lost at iref} 2140 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 640 0 0 {name=MN3_T l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2540 610 0 0 {name=l97 sig_type=std_logic lab=nn3_t}
C {devices/lab_pin.sym} 2540 670 0 0 {name=l98 sig_type=std_logic lab=nn3_6}
C {devices/lab_pin.sym} 2500 640 0 0 {name=l99 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2560 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 640 0 0 {name=MN3_C1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2960 610 0 0 {name=l101 sig_type=std_logic lab=nn3_c1}
C {devices/lab_pin.sym} 2960 670 0 0 {name=l102 sig_type=std_logic lab=nn3_t}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l103 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 640 0 0 {name=l104 sig_type=std_logic lab=vss}
T {two short devices in series leak less than one long one} 2980 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN3_C2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l106 sig_type=std_logic lab=nn3_c1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l107 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {holds the top drain at the reference's, cuts the stack off in power-down} 40 834 0 0 0.2 0.2 {}
T {N4: vcasp feed, 20 nA} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN4_1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l109 sig_type=std_logic lab=nn4_1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l111 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 960 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1 of 6 in series, long stack for matching} 40 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MN4_2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 440 930 0 0 {name=l113 sig_type=std_logic lab=nn4_2}
C {devices/lab_pin.sym} 440 990 0 0 {name=l114 sig_type=std_logic lab=nn4_1}
C {devices/lab_pin.sym} 400 960 0 0 {name=l115 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 960 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2 of 6 in series, long stack for matching} 460 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MN4_3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 860 930 0 0 {name=l117 sig_type=std_logic lab=nn4_3}
C {devices/lab_pin.sym} 860 990 0 0 {name=l118 sig_type=std_logic lab=nn4_2}
C {devices/lab_pin.sym} 820 960 0 0 {name=l119 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 960 0 0 {name=l120 sig_type=std_logic lab=vss}
T {3 of 6 in series, long stack for matching} 880 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=MN4_4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l121 sig_type=std_logic lab=nn4_4}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l122 sig_type=std_logic lab=nn4_3}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l123 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l124 sig_type=std_logic lab=vss}
T {4 of 6 in series, long stack for matching} 1300 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MN4_5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l125 sig_type=std_logic lab=nn4_5}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l126 sig_type=std_logic lab=nn4_4}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l127 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l128 sig_type=std_logic lab=vss}
T {5 of 6 in series, long stack for matching} 1720 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MN4_6 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l129 sig_type=std_logic lab=nn4_6}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l130 sig_type=std_logic lab=nn4_5}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l131 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l132 sig_type=std_logic lab=vss}
T {6 of 6 in series, long stack for matching} 2140 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 960 0 0 {name=MN4_T l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 2540 930 0 0 {name=l133 sig_type=std_logic lab=nn4_t}
C {devices/lab_pin.sym} 2540 990 0 0 {name=l134 sig_type=std_logic lab=nn4_6}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l135 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 960 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2560 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 960 0 0 {name=MN4_C1 l=0.13u w=0.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.034p ad=0.034p ps=0.88u pd=0.88u}
C {devices/lab_pin.sym} 2960 930 0 0 {name=l137 sig_type=std_logic lab=nn4_c1}
C {devices/lab_pin.sym} 2960 990 0 0 {name=l138 sig_type=std_logic lab=nn4_t}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l139 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 960 0 0 {name=l140 sig_type=std_logic lab=vss}
T {two short devices in series leak less than one long one} 2980 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MN4_C2 l=0.13u w=0.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.034p ad=0.034p ps=0.88u pd=0.88u}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l141 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l142 sig_type=std_logic lab=nn4_c1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l143 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l144 sig_type=std_logic lab=vss}
T {holds the top drain at the reference's, cuts the stack off in power-down} 40 1154 0 0 0.2 0.2 {}
T {P1: pmos diode} 0 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP1_1 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l145 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l146 sig_type=std_logic lab=np1_1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l147 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {1 of 3 in series, long stack for matching} 40 1314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=MP1_2 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 1250 0 0 {name=l149 sig_type=std_logic lab=np1_1}
C {devices/lab_pin.sym} 440 1310 0 0 {name=l150 sig_type=std_logic lab=np1_2}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1280 0 0 {name=l152 sig_type=std_logic lab=vdda}
T {2 of 3 in series, long stack for matching} 460 1314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MP1_3 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 1250 0 0 {name=l153 sig_type=std_logic lab=np1_2}
C {devices/lab_pin.sym} 860 1310 0 0 {name=l154 sig_type=std_logic lab=np1_3}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1280 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {3 of 3 in series, long stack for matching} 880 1314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1280 0 0 {name=MP1_T l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l157 sig_type=std_logic lab=np1_3}
C {devices/lab_pin.sym} 1280 1310 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l159 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=l160 sig_type=std_logic lab=vdda}
T {wide top holds the stack near 0.1 V} 1300 1314 0 0 0.2 0.2 {}
T {P2: ibp output, 100 nA} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP2_1 l=10u w=4.005u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.362p ad=1.362p ps=8.69u pd=8.69u}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l162 sig_type=std_logic lab=np2_1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {1 of 3 in series, 0.125 % wider than P1, returns the gate current on vbp} 40 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1440 0 0 {name=MP2_2 l=10u w=4.005u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.362p ad=1.362p ps=8.69u pd=8.69u}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l165 sig_type=std_logic lab=np2_1}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l166 sig_type=std_logic lab=np2_2}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1440 0 0 {name=l168 sig_type=std_logic lab=vdda}
T {2 of 3 in series, 0.125 % wider than P1, returns the gate current on vbp} 460 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=MP2_3 l=10u w=4.005u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.362p ad=1.362p ps=8.69u pd=8.69u}
C {devices/lab_pin.sym} 860 1410 0 0 {name=l169 sig_type=std_logic lab=np2_2}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l170 sig_type=std_logic lab=np2_3}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l171 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1440 0 0 {name=l172 sig_type=std_logic lab=vdda}
T {3 of 3 in series, 0.125 % wider than P1, returns the gate current on vbp} 880 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1440 0 0 {name=MP2_T l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l173 sig_type=std_logic lab=np2_3}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l174 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l175 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {wide top holds the stack near 0.1 V} 1300 1474 0 0 0.2 0.2 {}
T {P3: vcasn feed, 20 nA} 0 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP3_1 l=10u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l178 sig_type=std_logic lab=np3_1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {1 of 3 in series, long stack for matching} 40 1634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MP3_2 l=10u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l181 sig_type=std_logic lab=np3_1}
C {devices/lab_pin.sym} 440 1630 0 0 {name=l182 sig_type=std_logic lab=np3_2}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l183 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l184 sig_type=std_logic lab=vdda}
T {2 of 3 in series, long stack for matching} 460 1634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MP3_3 l=10u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l185 sig_type=std_logic lab=np3_2}
C {devices/lab_pin.sym} 860 1630 0 0 {name=l186 sig_type=std_logic lab=np3_3}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l188 sig_type=std_logic lab=vdda}
T {3 of 3 in series, long stack for matching} 880 1634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=MP3_T l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l189 sig_type=std_logic lab=np3_3}
C {devices/lab_pin.sym} 1280 1630 0 0 {name=l190 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l192 sig_type=std_logic lab=vdda}
T {wide top holds the stack near 0.1 V} 1300 1634 0 0 0.2 0.2 {}
T {vcasn generator} 0 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MCN_1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l193 sig_type=std_logic lab=ncas_r1}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l194 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l195 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l196 sig_type=std_logic lab=vss}
T {replica of the dac nmos cascode at 20 nA} 40 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 0 {name=MCN_2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l197 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l198 sig_type=std_logic lab=ncas_r1}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l199 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l200 sig_type=std_logic lab=vss}
T {replica of the dac nmos cascode at 20 nA} 460 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=MTN_1 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l201 sig_type=std_logic lab=ncas_1}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l203 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l204 sig_type=std_logic lab=vss}
T {1 of 7 in triode, sets the dac nmos mirror drains} 880 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=MTN_2 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=l205 sig_type=std_logic lab=ncas_2}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l206 sig_type=std_logic lab=ncas_1}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l207 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l208 sig_type=std_logic lab=vss}
T {2 of 7 in triode, sets the dac nmos mirror drains} 1300 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1760 0 0 {name=MTN_3 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l209 sig_type=std_logic lab=ncas_3}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l210 sig_type=std_logic lab=ncas_2}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l211 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1700 1760 0 0 {name=l212 sig_type=std_logic lab=vss}
T {3 of 7 in triode, sets the dac nmos mirror drains} 1720 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1760 0 0 {name=MTN_4 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l213 sig_type=std_logic lab=ncas_4}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l214 sig_type=std_logic lab=ncas_3}
C {devices/lab_pin.sym} 2080 1760 0 0 {name=l215 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=l216 sig_type=std_logic lab=vss}
T {4 of 7 in triode, sets the dac nmos mirror drains} 2140 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1760 0 0 {name=MTN_5 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2540 1730 0 0 {name=l217 sig_type=std_logic lab=ncas_5}
C {devices/lab_pin.sym} 2540 1790 0 0 {name=l218 sig_type=std_logic lab=ncas_4}
C {devices/lab_pin.sym} 2500 1760 0 0 {name=l219 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2540 1760 0 0 {name=l220 sig_type=std_logic lab=vss}
T {5 of 7 in triode, sets the dac nmos mirror drains} 2560 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1760 0 0 {name=MTN_6 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2960 1730 0 0 {name=l221 sig_type=std_logic lab=ncas_6}
C {devices/lab_pin.sym} 2960 1790 0 0 {name=l222 sig_type=std_logic lab=ncas_5}
C {devices/lab_pin.sym} 2920 1760 0 0 {name=l223 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2960 1760 0 0 {name=l224 sig_type=std_logic lab=vss}
T {6 of 7 in triode, sets the dac nmos mirror drains} 2980 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MTN_7 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l225 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l226 sig_type=std_logic lab=ncas_6}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l227 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l228 sig_type=std_logic lab=vss}
T {7 of 7 in triode, sets the dac nmos mirror drains} 40 1954 0 0 0.2 0.2 {}
T {vcasp generator} 0 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l229 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l230 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l231 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l232 sig_type=std_logic lab=vdda}
T {replica of the dac pmos cascode at 20 nA} 40 2114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MTP_1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l233 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l234 sig_type=std_logic lab=pcas_1}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l235 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l236 sig_type=std_logic lab=vdda}
T {1 of 3 in triode, sets the dac pmos mirror drains} 460 2114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MTP_2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 2050 0 0 {name=l237 sig_type=std_logic lab=pcas_1}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l238 sig_type=std_logic lab=pcas_2}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l239 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l240 sig_type=std_logic lab=vdda}
T {2 of 3 in triode, sets the dac pmos mirror drains} 880 2114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=MTP_3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l241 sig_type=std_logic lab=pcas_2}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l242 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l243 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l244 sig_type=std_logic lab=vdda}
T {3 of 3 in triode, sets the dac pmos mirror drains} 1300 2114 0 0 0.2 0.2 {}
T {power-down} 0 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MSI_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l245 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l246 sig_type=std_logic lab=msi_1}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l247 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l248 sig_type=std_logic lab=vss}
T {three in series, least leakage out of iref} 40 2274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2240 0 0 {name=MSI_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 2210 0 0 {name=l249 sig_type=std_logic lab=msi_1}
C {devices/lab_pin.sym} 440 2270 0 0 {name=l250 sig_type=std_logic lab=msi_2}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l251 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 2240 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MSI_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 2210 0 0 {name=l253 sig_type=std_logic lab=msi_2}
C {devices/lab_pin.sym} 860 2270 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l255 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 860 2240 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2240 0 0 {name=MSG_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1280 2210 0 0 {name=l257 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l258 sig_type=std_logic lab=msg_1}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l259 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1280 2240 0 0 {name=l260 sig_type=std_logic lab=vss}
T {three in series, least leakage out of ngate} 1300 2274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2240 0 0 {name=MSG_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l261 sig_type=std_logic lab=msg_1}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l262 sig_type=std_logic lab=msg_2}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l263 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1700 2240 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2240 0 0 {name=MSG_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 2210 0 0 {name=l265 sig_type=std_logic lab=msg_2}
C {devices/lab_pin.sym} 2120 2270 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l267 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 2240 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2240 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2540 2210 0 0 {name=l269 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2540 2270 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 2240 0 0 {name=l271 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2540 2240 0 0 {name=l272 sig_type=std_logic lab=vss}
T {short channel, least leakage} 2560 2274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2240 0 0 {name=MSP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2960 2210 0 0 {name=l273 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2960 2270 0 0 {name=l274 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2920 2240 0 0 {name=l275 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2960 2240 0 0 {name=l276 sig_type=std_logic lab=vdda}
T {1 um leaks least into the pmos diode} 2980 2274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l277 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l278 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l279 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l280 sig_type=std_logic lab=vdda}
T {short channel, least leakage} 40 2434 0 0 0.2 0.2 {}
T {wire loads} 0 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l281 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l282 sig_type=std_logic lab=vss}
T {wire estimate} 20 2594 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2560 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l283 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 2590 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire estimate} 440 2594 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2560 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 2530 0 0 {name=l285 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 2590 0 0 {name=l286 sig_type=std_logic lab=vdda}
T {wire estimate} 860 2594 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2560 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2530 0 0 {name=l287 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1260 2590 0 0 {name=l288 sig_type=std_logic lab=vss}
T {wire estimate} 1280 2594 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2560 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2530 0 0 {name=l289 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1680 2590 0 0 {name=l290 sig_type=std_logic lab=vdda}
T {wire estimate} 1700 2594 0 0 0.2 0.2 {}
