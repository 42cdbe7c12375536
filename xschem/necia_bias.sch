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
T {N1: reference diode, iref one low-threshold cascode above it} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode-connected cascode: sets iref at ngate plus a low-threshold vgs} 40 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1_1 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=nn1_1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 of 5 in series, the unit every nmos mirror copies} 460 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1_2 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nn1_2}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=nn1_1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 of 5 in series, the unit every nmos mirror copies} 880 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1_3 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=nn1_3}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=nn1_2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {3 of 5 in series, the unit every nmos mirror copies} 1300 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN1_4 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=nn1_4}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=nn1_3}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 of 5 in series, the unit every nmos mirror copies} 1720 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN1_5 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=nn1_5}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 sig_type=std_logic lab=nn1_4}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {5 of 5 in series, the unit every nmos mirror copies} 2140 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MN1_T l=2u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l26 sig_type=std_logic lab=nn1_5}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2560 34 0 0 0.2 0.2 {}
T {N2: ibn output, 100 nA} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2_1 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=nn2_1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l31 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 of 5 in series, same unit as N1} 40 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MN2_2 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 440 230 0 0 {name=l33 sig_type=std_logic lab=nn2_2}
C {devices/lab_pin.sym} 440 290 0 0 {name=l34 sig_type=std_logic lab=nn2_1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l35 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 of 5 in series, same unit as N1} 460 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN2_3 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 860 230 0 0 {name=l37 sig_type=std_logic lab=nn2_3}
C {devices/lab_pin.sym} 860 290 0 0 {name=l38 sig_type=std_logic lab=nn2_2}
C {devices/lab_pin.sym} 820 260 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {3 of 5 in series, same unit as N1} 880 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MN2_4 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l41 sig_type=std_logic lab=nn2_4}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l42 sig_type=std_logic lab=nn2_3}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l43 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {4 of 5 in series, same unit as N1} 1300 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MN2_5 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l45 sig_type=std_logic lab=nn2_5}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l46 sig_type=std_logic lab=nn2_4}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l47 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {5 of 5 in series, same unit as N1} 1720 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN2_T l=2u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l49 sig_type=std_logic lab=nn2_d}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l50 sig_type=std_logic lab=nn2_5}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l51 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2140 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MC2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2540 230 0 0 {name=l53 sig_type=std_logic lab=nn2_c}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l54 sig_type=std_logic lab=nn2_d}
C {devices/lab_pin.sym} 2500 260 0 0 {name=l55 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {same cascode as MC1, holds the stack drain at ngate} 2560 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 260 0 0 {name=MS2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2960 230 0 0 {name=l57 sig_type=std_logic lab=nn2_s}
C {devices/lab_pin.sym} 2960 290 0 0 {name=l58 sig_type=std_logic lab=nn2_c}
C {devices/lab_pin.sym} 2920 260 0 0 {name=l59 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2960 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 1 of 2} 2980 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MS2_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 390 0 0 {name=l61 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 450 0 0 {name=l62 sig_type=std_logic lab=nn2_s}
C {devices/lab_pin.sym} -20 420 0 0 {name=l63 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 420 0 0 {name=l64 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 2 of 2} 40 454 0 0 0.2 0.2 {}
T {N3: feeds the pmos diode, 100 nA} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MN3_1 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 20 650 0 0 {name=l65 sig_type=std_logic lab=nn3_1}
C {devices/lab_pin.sym} 20 710 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 680 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 680 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1 of 5 in series, same unit as N1} 40 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=MN3_2 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 440 650 0 0 {name=l69 sig_type=std_logic lab=nn3_2}
C {devices/lab_pin.sym} 440 710 0 0 {name=l70 sig_type=std_logic lab=nn3_1}
C {devices/lab_pin.sym} 400 680 0 0 {name=l71 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 680 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 of 5 in series, same unit as N1} 460 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=MN3_3 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 860 650 0 0 {name=l73 sig_type=std_logic lab=nn3_3}
C {devices/lab_pin.sym} 860 710 0 0 {name=l74 sig_type=std_logic lab=nn3_2}
C {devices/lab_pin.sym} 820 680 0 0 {name=l75 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 680 0 0 {name=l76 sig_type=std_logic lab=vss}
T {3 of 5 in series, same unit as N1} 880 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 680 0 0 {name=MN3_4 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l77 sig_type=std_logic lab=nn3_4}
C {devices/lab_pin.sym} 1280 710 0 0 {name=l78 sig_type=std_logic lab=nn3_3}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l79 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l80 sig_type=std_logic lab=vss}
T {4 of 5 in series, same unit as N1} 1300 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 680 0 0 {name=MN3_5 l=10u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {devices/lab_pin.sym} 1700 650 0 0 {name=l81 sig_type=std_logic lab=nn3_5}
C {devices/lab_pin.sym} 1700 710 0 0 {name=l82 sig_type=std_logic lab=nn3_4}
C {devices/lab_pin.sym} 1660 680 0 0 {name=l83 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l84 sig_type=std_logic lab=vss}
T {5 of 5 in series, same unit as N1} 1720 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 680 0 0 {name=MN3_T l=2u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l85 sig_type=std_logic lab=nn3_d}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l86 sig_type=std_logic lab=nn3_5}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l87 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2140 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 680 0 0 {name=MC3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2540 650 0 0 {name=l89 sig_type=std_logic lab=nn3_c}
C {devices/lab_pin.sym} 2540 710 0 0 {name=l90 sig_type=std_logic lab=nn3_d}
C {devices/lab_pin.sym} 2500 680 0 0 {name=l91 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 680 0 0 {name=l92 sig_type=std_logic lab=vss}
T {same cascode as MC1, holds the stack drain at ngate} 2560 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 680 0 0 {name=MS3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2960 650 0 0 {name=l93 sig_type=std_logic lab=nn3_s}
C {devices/lab_pin.sym} 2960 710 0 0 {name=l94 sig_type=std_logic lab=nn3_c}
C {devices/lab_pin.sym} 2920 680 0 0 {name=l95 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2960 680 0 0 {name=l96 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 1 of 2} 2980 714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MS3_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 810 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 870 0 0 {name=l98 sig_type=std_logic lab=nn3_s}
C {devices/lab_pin.sym} -20 840 0 0 {name=l99 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 840 0 0 {name=l100 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 2 of 2} 40 874 0 0 0.2 0.2 {}
T {N4: vcasp generator current, about 15 nA} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN4_1 l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l101 sig_type=std_logic lab=nn4_1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l103 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 of 5 in series, sets the vcasp generator current} 40 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MN4_2 l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l105 sig_type=std_logic lab=nn4_2}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l106 sig_type=std_logic lab=nn4_1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l107 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {2 of 5 in series, sets the vcasp generator current} 460 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MN4_3 l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l109 sig_type=std_logic lab=nn4_3}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l110 sig_type=std_logic lab=nn4_2}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l111 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {3 of 5 in series, sets the vcasp generator current} 880 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MN4_4 l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l113 sig_type=std_logic lab=nn4_4}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l114 sig_type=std_logic lab=nn4_3}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l115 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {4 of 5 in series, sets the vcasp generator current} 1300 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MN4_5 l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l117 sig_type=std_logic lab=nn4_5}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l118 sig_type=std_logic lab=nn4_4}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l119 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {5 of 5 in series, sets the vcasp generator current} 1720 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MN4_T l=2u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.258p ad=1.258p ps=8.08u pd=8.08u}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l121 sig_type=std_logic lab=nn4_d}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l122 sig_type=std_logic lab=nn4_5}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l123 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wide top saturates the stack below it} 2140 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=MC4 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l125 sig_type=std_logic lab=nn4_c}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l126 sig_type=std_logic lab=nn4_d}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l127 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {cascode at the density of MC1} 2560 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1100 0 0 {name=MS4_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2960 1070 0 0 {name=l129 sig_type=std_logic lab=nn4_s}
C {devices/lab_pin.sym} 2960 1130 0 0 {name=l130 sig_type=std_logic lab=nn4_c}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l131 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2960 1100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 1 of 2} 2980 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MS4_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l133 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l134 sig_type=std_logic lab=nn4_s}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l135 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l136 sig_type=std_logic lab=vss}
T {stacked short-channel cut, 2 of 2} 40 1294 0 0 0.2 0.2 {}
T {P1: pmos diode} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MP1_1 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l137 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l138 sig_type=std_logic lab=np1_1}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {1 of 3 in series, the unit P2 copies} 40 1554 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1520 0 0 {name=MP1_2 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 440 1490 0 0 {name=l141 sig_type=std_logic lab=np1_1}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l142 sig_type=std_logic lab=np1_2}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l143 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1520 0 0 {name=l144 sig_type=std_logic lab=vdda}
T {2 of 3 in series, the unit P2 copies} 460 1554 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1520 0 0 {name=MP1_3 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 860 1490 0 0 {name=l145 sig_type=std_logic lab=np1_2}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l146 sig_type=std_logic lab=np1_3}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l147 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1520 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {3 of 3 in series, the unit P2 copies} 880 1554 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1520 0 0 {name=MP1_T l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {devices/lab_pin.sym} 1280 1490 0 0 {name=l149 sig_type=std_logic lab=np1_3}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1240 1520 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l152 sig_type=std_logic lab=vdda}
T {wide top saturates the stack below it} 1300 1554 0 0 0.2 0.2 {}
T {P2: ibp output, 100 nA} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=MP2_1 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l153 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l154 sig_type=std_logic lab=np2_1}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {1 of 3 in series, same unit as P1} 40 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1780 0 0 {name=MP2_2 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 440 1750 0 0 {name=l157 sig_type=std_logic lab=np2_1}
C {devices/lab_pin.sym} 440 1810 0 0 {name=l158 sig_type=std_logic lab=np2_2}
C {devices/lab_pin.sym} 400 1780 0 0 {name=l159 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 1780 0 0 {name=l160 sig_type=std_logic lab=vdda}
T {2 of 3 in series, same unit as P1} 460 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1780 0 0 {name=MP2_3 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 860 1750 0 0 {name=l161 sig_type=std_logic lab=np2_2}
C {devices/lab_pin.sym} 860 1810 0 0 {name=l162 sig_type=std_logic lab=np2_3}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1780 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {3 of 3 in series, same unit as P1} 880 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1780 0 0 {name=MP2_T l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {devices/lab_pin.sym} 1280 1750 0 0 {name=l165 sig_type=std_logic lab=np2_3}
C {devices/lab_pin.sym} 1280 1810 0 0 {name=l166 sig_type=std_logic lab=np2_d}
C {devices/lab_pin.sym} 1240 1780 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 1780 0 0 {name=l168 sig_type=std_logic lab=vdda}
T {wide top saturates the stack below it} 1300 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1780 0 0 {name=MSQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l169 sig_type=std_logic lab=np2_d}
C {devices/lab_pin.sym} 1700 1810 0 0 {name=l170 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l171 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1700 1780 0 0 {name=l172 sig_type=std_logic lab=vdda}
T {short-channel cut, off in power-down} 1720 1814 0 0 0.2 0.2 {}
T {P3: vcasn generator current, 20 nA} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MP3_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l173 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l174 sig_type=std_logic lab=np3_1}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l175 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {1 of 3 in series, one fifth of the unit} 40 2074 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2040 0 0 {name=MP3_2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 2010 0 0 {name=l177 sig_type=std_logic lab=np3_1}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l178 sig_type=std_logic lab=np3_2}
C {devices/lab_pin.sym} 400 2040 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 2040 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {2 of 3 in series, one fifth of the unit} 460 2074 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2040 0 0 {name=MP3_3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 860 2010 0 0 {name=l181 sig_type=std_logic lab=np3_2}
C {devices/lab_pin.sym} 860 2070 0 0 {name=l182 sig_type=std_logic lab=np3_3}
C {devices/lab_pin.sym} 820 2040 0 0 {name=l183 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 2040 0 0 {name=l184 sig_type=std_logic lab=vdda}
T {3 of 3 in series, one fifth of the unit} 880 2074 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2040 0 0 {name=MP3_T l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l185 sig_type=std_logic lab=np3_3}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l186 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1240 2040 0 0 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 2040 0 0 {name=l188 sig_type=std_logic lab=vdda}
T {wide top saturates the stack below it} 1300 2074 0 0 0.2 0.2 {}
T {vcasn generator} 0 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MCN_1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l189 sig_type=std_logic lab=ncas_r1}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l190 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l191 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l192 sig_type=std_logic lab=vss}
T {replica of the dac nmos cascode at 20 nA} 40 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2300 0 0 {name=MCN_2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 2270 0 0 {name=l193 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 440 2330 0 0 {name=l194 sig_type=std_logic lab=ncas_r1}
C {devices/lab_pin.sym} 400 2300 0 0 {name=l195 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l196 sig_type=std_logic lab=vss}
T {replica of the dac nmos cascode at 20 nA} 460 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2300 0 0 {name=MTN_1 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 860 2270 0 0 {name=l197 sig_type=std_logic lab=ncas_1}
C {devices/lab_pin.sym} 860 2330 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l199 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 2300 0 0 {name=l200 sig_type=std_logic lab=vss}
T {1 of 7 in triode, sets the dac nmos mirror drains} 880 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2300 0 0 {name=MTN_2 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l201 sig_type=std_logic lab=ncas_2}
C {devices/lab_pin.sym} 1280 2330 0 0 {name=l202 sig_type=std_logic lab=ncas_1}
C {devices/lab_pin.sym} 1240 2300 0 0 {name=l203 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l204 sig_type=std_logic lab=vss}
T {2 of 7 in triode, sets the dac nmos mirror drains} 1300 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2300 0 0 {name=MTN_3 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l205 sig_type=std_logic lab=ncas_3}
C {devices/lab_pin.sym} 1700 2330 0 0 {name=l206 sig_type=std_logic lab=ncas_2}
C {devices/lab_pin.sym} 1660 2300 0 0 {name=l207 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1700 2300 0 0 {name=l208 sig_type=std_logic lab=vss}
T {3 of 7 in triode, sets the dac nmos mirror drains} 1720 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2300 0 0 {name=MTN_4 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2120 2270 0 0 {name=l209 sig_type=std_logic lab=ncas_4}
C {devices/lab_pin.sym} 2120 2330 0 0 {name=l210 sig_type=std_logic lab=ncas_3}
C {devices/lab_pin.sym} 2080 2300 0 0 {name=l211 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2120 2300 0 0 {name=l212 sig_type=std_logic lab=vss}
T {4 of 7 in triode, sets the dac nmos mirror drains} 2140 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2300 0 0 {name=MTN_5 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2540 2270 0 0 {name=l213 sig_type=std_logic lab=ncas_5}
C {devices/lab_pin.sym} 2540 2330 0 0 {name=l214 sig_type=std_logic lab=ncas_4}
C {devices/lab_pin.sym} 2500 2300 0 0 {name=l215 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2540 2300 0 0 {name=l216 sig_type=std_logic lab=vss}
T {5 of 7 in triode, sets the dac nmos mirror drains} 2560 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2300 0 0 {name=MTN_6 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2960 2270 0 0 {name=l217 sig_type=std_logic lab=ncas_6}
C {devices/lab_pin.sym} 2960 2330 0 0 {name=l218 sig_type=std_logic lab=ncas_5}
C {devices/lab_pin.sym} 2920 2300 0 0 {name=l219 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2960 2300 0 0 {name=l220 sig_type=std_logic lab=vss}
T {6 of 7 in triode, sets the dac nmos mirror drains} 2980 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2460 0 0 {name=MTN_7 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l221 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l222 sig_type=std_logic lab=ncas_6}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l223 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 2460 0 0 {name=l224 sig_type=std_logic lab=vss}
T {7 of 7 in triode, sets the dac nmos mirror drains} 40 2494 0 0 0.2 0.2 {}
T {vcasp generator} 0 2660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l225 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l226 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l227 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l228 sig_type=std_logic lab=vdda}
T {replica of the dac pmos cascode} 40 2754 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2720 0 0 {name=MTP_1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 2690 0 0 {name=l229 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 2750 0 0 {name=l230 sig_type=std_logic lab=pcas_1}
C {devices/lab_pin.sym} 400 2720 0 0 {name=l231 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 440 2720 0 0 {name=l232 sig_type=std_logic lab=vdda}
T {1 of 3 in triode, sets the dac pmos mirror drains} 460 2754 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2720 0 0 {name=MTP_2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 2690 0 0 {name=l233 sig_type=std_logic lab=pcas_1}
C {devices/lab_pin.sym} 860 2750 0 0 {name=l234 sig_type=std_logic lab=pcas_2}
C {devices/lab_pin.sym} 820 2720 0 0 {name=l235 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 2720 0 0 {name=l236 sig_type=std_logic lab=vdda}
T {2 of 3 in triode, sets the dac pmos mirror drains} 880 2754 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2720 0 0 {name=MTP_3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 2690 0 0 {name=l237 sig_type=std_logic lab=pcas_2}
C {devices/lab_pin.sym} 1280 2750 0 0 {name=l238 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1240 2720 0 0 {name=l239 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1280 2720 0 0 {name=l240 sig_type=std_logic lab=vdda}
T {3 of 3 in triode, sets the dac pmos mirror drains} 1300 2754 0 0 0.2 0.2 {}
T {power-down} 0 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2980 0 0 {name=MSI_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 2950 0 0 {name=l241 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 3010 0 0 {name=l242 sig_type=std_logic lab=msi_1}
C {devices/lab_pin.sym} -20 2980 0 0 {name=l243 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2980 0 0 {name=l244 sig_type=std_logic lab=vss}
T {three in series, least leakage out of iref} 40 3014 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2980 0 0 {name=MSI_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 2950 0 0 {name=l245 sig_type=std_logic lab=msi_1}
C {devices/lab_pin.sym} 440 3010 0 0 {name=l246 sig_type=std_logic lab=msi_2}
C {devices/lab_pin.sym} 400 2980 0 0 {name=l247 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 2980 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2980 0 0 {name=MSI_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 2950 0 0 {name=l249 sig_type=std_logic lab=msi_2}
C {devices/lab_pin.sym} 860 3010 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2980 0 0 {name=l251 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 860 2980 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2980 0 0 {name=MSG_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1280 2950 0 0 {name=l253 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1280 3010 0 0 {name=l254 sig_type=std_logic lab=msg_1}
C {devices/lab_pin.sym} 1240 2980 0 0 {name=l255 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1280 2980 0 0 {name=l256 sig_type=std_logic lab=vss}
T {three in series, least leakage out of ngate} 1300 3014 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2980 0 0 {name=MSG_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1700 2950 0 0 {name=l257 sig_type=std_logic lab=msg_1}
C {devices/lab_pin.sym} 1700 3010 0 0 {name=l258 sig_type=std_logic lab=msg_2}
C {devices/lab_pin.sym} 1660 2980 0 0 {name=l259 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1700 2980 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2980 0 0 {name=MSG_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2120 2950 0 0 {name=l261 sig_type=std_logic lab=msg_2}
C {devices/lab_pin.sym} 2120 3010 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2980 0 0 {name=l263 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 2980 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2980 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2540 2950 0 0 {name=l265 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2540 3010 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 2980 0 0 {name=l267 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2540 2980 0 0 {name=l268 sig_type=std_logic lab=vss}
T {short channel, least leakage} 2560 3014 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2980 0 0 {name=MSP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2960 2950 0 0 {name=l269 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2960 3010 0 0 {name=l270 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2920 2980 0 0 {name=l271 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2960 2980 0 0 {name=l272 sig_type=std_logic lab=vdda}
T {1 um leaks least into the pmos diode} 2980 3014 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3140 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l273 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l274 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -20 3140 0 0 {name=l275 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 3140 0 0 {name=l276 sig_type=std_logic lab=vdda}
T {short channel, least leakage} 40 3174 0 0 0.2 0.2 {}
T {wire loads} 0 3340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l277 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l278 sig_type=std_logic lab=vss}
T {wire estimate} 20 3434 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3400 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l279 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l280 sig_type=std_logic lab=vss}
T {wire estimate} 440 3434 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 3370 0 0 {name=l281 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 3430 0 0 {name=l282 sig_type=std_logic lab=vdda}
T {wire estimate} 860 3434 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 3370 0 0 {name=l283 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1260 3430 0 0 {name=l284 sig_type=std_logic lab=vss}
T {wire estimate} 1280 3434 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3370 0 0 {name=l285 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1680 3430 0 0 {name=l286 sig_type=std_logic lab=vdda}
T {wire estimate} 1700 3434 0 0 0.2 0.2 {}
