v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -2000 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -400 -1960 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -1920 0 0 {name=p_ibn lab=ibn}
C {devices/iopin.sym} -400 -1880 0 0 {name=p_ibp lab=ibp}
C {devices/iopin.sym} -400 -1840 0 0 {name=p_vcasn lab=vcasn}
C {devices/iopin.sym} -400 -1800 0 0 {name=p_vcasp lab=vcasp}
C {devices/ipin.sym} -400 -1760 0 0 {name=p_dpm lab=dpm}
C {devices/ipin.sym} -400 -1720 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -1680 0 0 {name=p_pd_b lab=pd_b}
C {devices/iopin.sym} -400 -1640 0 0 {name=p_node lab=node}
C {devices/iopin.sym} -400 -1600 0 0 {name=p_dump lab=dump}
T {nmos reference, four half units} 0 -60 0 0 0.3 0.3 {}
T {the layout adds a dummy stack at each end of each row, every terminal on its rail} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR1_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nr1_1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8 x 10 um in series, 10 nA; shorter stacks read high at ff_hot} 40 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNR1_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=nr1_2}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=nr1_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNR1_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nr1_3}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=nr1_2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNR1_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=nr1_4}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=nr1_3}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNR1_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=nr1_5}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=nr1_4}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNR1_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=nr1_6}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 sig_type=std_logic lab=nr1_5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNR1_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 sig_type=std_logic lab=nr1_7}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l26 sig_type=std_logic lab=nr1_6}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l27 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MNR1_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 sig_type=std_logic lab=nr1_m}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l30 sig_type=std_logic lab=nr1_7}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MNRC1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l33 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l34 sig_type=std_logic lab=nr1_m}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l35 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {short and of minimum width: its higher threshold keeps the reference cascode saturated, its narrow drain keeps the switched drain small} 3400 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNR2_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l37 sig_type=std_logic lab=nr2_1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l39 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=MNR2_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 130 0 0 {name=l41 sig_type=std_logic lab=nr2_2}
C {devices/lab_pin.sym} 440 190 0 0 {name=l42 sig_type=std_logic lab=nr2_1}
C {devices/lab_pin.sym} 400 160 0 0 {name=l43 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=MNR2_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 130 0 0 {name=l45 sig_type=std_logic lab=nr2_3}
C {devices/lab_pin.sym} 860 190 0 0 {name=l46 sig_type=std_logic lab=nr2_2}
C {devices/lab_pin.sym} 820 160 0 0 {name=l47 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 160 0 0 {name=MNR2_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l49 sig_type=std_logic lab=nr2_4}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l50 sig_type=std_logic lab=nr2_3}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l51 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MNR2_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l53 sig_type=std_logic lab=nr2_5}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l54 sig_type=std_logic lab=nr2_4}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l55 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MNR2_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l57 sig_type=std_logic lab=nr2_6}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l58 sig_type=std_logic lab=nr2_5}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l59 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 160 0 0 {name=MNR2_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 130 0 0 {name=l61 sig_type=std_logic lab=nr2_7}
C {devices/lab_pin.sym} 2540 190 0 0 {name=l62 sig_type=std_logic lab=nr2_6}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l63 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 160 0 0 {name=MNR2_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 130 0 0 {name=l65 sig_type=std_logic lab=nr2_m}
C {devices/lab_pin.sym} 2960 190 0 0 {name=l66 sig_type=std_logic lab=nr2_7}
C {devices/lab_pin.sym} 2920 160 0 0 {name=l67 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 160 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 160 0 0 {name=MNRC2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 130 0 0 {name=l69 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 3380 190 0 0 {name=l70 sig_type=std_logic lab=nr2_m}
C {devices/lab_pin.sym} 3340 160 0 0 {name=l71 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 160 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNR3_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 290 0 0 {name=l73 sig_type=std_logic lab=nr3_1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l75 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MNR3_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 290 0 0 {name=l77 sig_type=std_logic lab=nr3_2}
C {devices/lab_pin.sym} 440 350 0 0 {name=l78 sig_type=std_logic lab=nr3_1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l79 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNR3_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 290 0 0 {name=l81 sig_type=std_logic lab=nr3_3}
C {devices/lab_pin.sym} 860 350 0 0 {name=l82 sig_type=std_logic lab=nr3_2}
C {devices/lab_pin.sym} 820 320 0 0 {name=l83 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 320 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNR3_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l85 sig_type=std_logic lab=nr3_4}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l86 sig_type=std_logic lab=nr3_3}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l87 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MNR3_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l89 sig_type=std_logic lab=nr3_5}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l90 sig_type=std_logic lab=nr3_4}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l91 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MNR3_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l93 sig_type=std_logic lab=nr3_6}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l94 sig_type=std_logic lab=nr3_5}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l95 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MNR3_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l97 sig_type=std_logic lab=nr3_7}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l98 sig_type=std_logic lab=nr3_6}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l99 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 320 0 0 {name=MNR3_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 290 0 0 {name=l101 sig_type=std_logic lab=nr3_m}
C {devices/lab_pin.sym} 2960 350 0 0 {name=l102 sig_type=std_logic lab=nr3_7}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l103 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 320 0 0 {name=MNRC3 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 290 0 0 {name=l105 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 3380 350 0 0 {name=l106 sig_type=std_logic lab=nr3_m}
C {devices/lab_pin.sym} 3340 320 0 0 {name=l107 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 320 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNR4_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l109 sig_type=std_logic lab=nr4_1}
C {devices/lab_pin.sym} 20 510 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l111 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MNR4_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 450 0 0 {name=l113 sig_type=std_logic lab=nr4_2}
C {devices/lab_pin.sym} 440 510 0 0 {name=l114 sig_type=std_logic lab=nr4_1}
C {devices/lab_pin.sym} 400 480 0 0 {name=l115 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 480 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MNR4_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 450 0 0 {name=l117 sig_type=std_logic lab=nr4_3}
C {devices/lab_pin.sym} 860 510 0 0 {name=l118 sig_type=std_logic lab=nr4_2}
C {devices/lab_pin.sym} 820 480 0 0 {name=l119 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 480 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=MNR4_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l121 sig_type=std_logic lab=nr4_4}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l122 sig_type=std_logic lab=nr4_3}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l123 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=MNR4_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l125 sig_type=std_logic lab=nr4_5}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l126 sig_type=std_logic lab=nr4_4}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l127 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MNR4_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l129 sig_type=std_logic lab=nr4_6}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l130 sig_type=std_logic lab=nr4_5}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l131 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 480 0 0 {name=MNR4_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 450 0 0 {name=l133 sig_type=std_logic lab=nr4_7}
C {devices/lab_pin.sym} 2540 510 0 0 {name=l134 sig_type=std_logic lab=nr4_6}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l135 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 480 0 0 {name=MNR4_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 450 0 0 {name=l137 sig_type=std_logic lab=nr4_m}
C {devices/lab_pin.sym} 2960 510 0 0 {name=l138 sig_type=std_logic lab=nr4_7}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l139 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 480 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 480 0 0 {name=MNRC4 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 450 0 0 {name=l141 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 3380 510 0 0 {name=l142 sig_type=std_logic lab=nr4_m}
C {devices/lab_pin.sym} 3340 480 0 0 {name=l143 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 480 0 0 {name=l144 sig_type=std_logic lab=vss}
T {nmos output, two half units} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNO1_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 610 0 0 {name=l361 sig_type=std_logic lab=no1_1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l362 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l363 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 640 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MNO1_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 610 0 0 {name=l365 sig_type=std_logic lab=no1_2}
C {devices/lab_pin.sym} 440 670 0 0 {name=l366 sig_type=std_logic lab=no1_1}
C {devices/lab_pin.sym} 400 640 0 0 {name=l367 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 640 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MNO1_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 610 0 0 {name=l369 sig_type=std_logic lab=no1_3}
C {devices/lab_pin.sym} 860 670 0 0 {name=l370 sig_type=std_logic lab=no1_2}
C {devices/lab_pin.sym} 820 640 0 0 {name=l371 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 640 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNO1_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 610 0 0 {name=l373 sig_type=std_logic lab=no1_4}
C {devices/lab_pin.sym} 1280 670 0 0 {name=l374 sig_type=std_logic lab=no1_3}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l375 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MNO1_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l377 sig_type=std_logic lab=no1_5}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l378 sig_type=std_logic lab=no1_4}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l379 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNO1_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 610 0 0 {name=l381 sig_type=std_logic lab=no1_6}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l382 sig_type=std_logic lab=no1_5}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l383 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 640 0 0 {name=MNO1_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 610 0 0 {name=l385 sig_type=std_logic lab=no1_7}
C {devices/lab_pin.sym} 2540 670 0 0 {name=l386 sig_type=std_logic lab=no1_6}
C {devices/lab_pin.sym} 2500 640 0 0 {name=l387 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 640 0 0 {name=MNO1_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 610 0 0 {name=l389 sig_type=std_logic lab=no1_m}
C {devices/lab_pin.sym} 2960 670 0 0 {name=l390 sig_type=std_logic lab=no1_7}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l391 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 640 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 640 0 0 {name=MNOC1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 610 0 0 {name=l393 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 3380 670 0 0 {name=l394 sig_type=std_logic lab=no1_m}
C {devices/lab_pin.sym} 3340 640 0 0 {name=l395 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 640 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNO2_1 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l397 sig_type=std_logic lab=no2_1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l398 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l399 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 800 0 0 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MNO2_2 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 440 770 0 0 {name=l401 sig_type=std_logic lab=no2_2}
C {devices/lab_pin.sym} 440 830 0 0 {name=l402 sig_type=std_logic lab=no2_1}
C {devices/lab_pin.sym} 400 800 0 0 {name=l403 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 800 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNO2_3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 860 770 0 0 {name=l405 sig_type=std_logic lab=no2_3}
C {devices/lab_pin.sym} 860 830 0 0 {name=l406 sig_type=std_logic lab=no2_2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l407 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 800 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNO2_4 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l409 sig_type=std_logic lab=no2_4}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l410 sig_type=std_logic lab=no2_3}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l411 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNO2_5 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l413 sig_type=std_logic lab=no2_5}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l414 sig_type=std_logic lab=no2_4}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l415 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNO2_6 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l417 sig_type=std_logic lab=no2_6}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l418 sig_type=std_logic lab=no2_5}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l419 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MNO2_7 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2540 770 0 0 {name=l421 sig_type=std_logic lab=no2_7}
C {devices/lab_pin.sym} 2540 830 0 0 {name=l422 sig_type=std_logic lab=no2_6}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l423 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 800 0 0 {name=l424 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 800 0 0 {name=MNO2_8 l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2960 770 0 0 {name=l425 sig_type=std_logic lab=no2_m}
C {devices/lab_pin.sym} 2960 830 0 0 {name=l426 sig_type=std_logic lab=no2_7}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l427 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 800 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 800 0 0 {name=MNOC2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 3380 770 0 0 {name=l429 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 3380 830 0 0 {name=l430 sig_type=std_logic lab=no2_m}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l431 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l432 sig_type=std_logic lab=vss}
T {sink steering} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l433 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 20 990 0 0 {name=l434 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} -20 960 0 0 {name=l435 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 20 960 0 0 {name=l436 sig_type=std_logic lab=vss}
T {minimum size, least charge onto node} 40 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MPSD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 930 0 0 {name=l437 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 440 990 0 0 {name=l438 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 400 960 0 0 {name=l439 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 440 960 0 0 {name=l440 sig_type=std_logic lab=dump}
T {own n-well on dump, so it passes 20 nA at vsg = vmid} 460 994 0 0 0.2 0.2 {}
T {pmos reference, four half units} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPR1_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l441 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l442 sig_type=std_logic lab=pr1_1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l443 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l444 sig_type=std_logic lab=vdda}
T {2 x 10 um in series, 10 nA} 40 1154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1120 0 0 {name=MPR1_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1090 0 0 {name=l445 sig_type=std_logic lab=pr1_1}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l446 sig_type=std_logic lab=pr1_m}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l447 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l448 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=MPRC1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l449 sig_type=std_logic lab=pr1_m}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l450 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l451 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l452 sig_type=std_logic lab=vdda}
T {minimum width, keeps the switched drain small} 880 1154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPR2_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l453 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l454 sig_type=std_logic lab=pr2_1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l455 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l456 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1280 0 0 {name=MPR2_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1250 0 0 {name=l457 sig_type=std_logic lab=pr2_1}
C {devices/lab_pin.sym} 440 1310 0 0 {name=l458 sig_type=std_logic lab=pr2_m}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l459 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1280 0 0 {name=l460 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MPRC2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1250 0 0 {name=l461 sig_type=std_logic lab=pr2_m}
C {devices/lab_pin.sym} 860 1310 0 0 {name=l462 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l463 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1280 0 0 {name=l464 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPR3_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l465 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l466 sig_type=std_logic lab=pr3_1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l467 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l468 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1440 0 0 {name=MPR3_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l469 sig_type=std_logic lab=pr3_1}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l470 sig_type=std_logic lab=pr3_m}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l471 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1440 0 0 {name=l472 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=MPRC3 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1410 0 0 {name=l473 sig_type=std_logic lab=pr3_m}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l474 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l475 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1440 0 0 {name=l476 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPR4_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l477 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l478 sig_type=std_logic lab=pr4_1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l479 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l480 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MPR4_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l481 sig_type=std_logic lab=pr4_1}
C {devices/lab_pin.sym} 440 1630 0 0 {name=l482 sig_type=std_logic lab=pr4_m}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l483 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l484 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MPRC4 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l485 sig_type=std_logic lab=pr4_m}
C {devices/lab_pin.sym} 860 1630 0 0 {name=l486 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l487 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l488 sig_type=std_logic lab=vdda}
T {pmos output, two half units} 0 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MPO1_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l561 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l562 sig_type=std_logic lab=po1_1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l563 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l564 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1760 0 0 {name=MPO1_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l565 sig_type=std_logic lab=po1_1}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l566 sig_type=std_logic lab=po1_m}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l567 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l568 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1760 0 0 {name=MPOC1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l569 sig_type=std_logic lab=po1_m}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l570 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l571 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l572 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPO2_1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l573 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l574 sig_type=std_logic lab=po2_1}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l575 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l576 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MPO2_2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 1890 0 0 {name=l577 sig_type=std_logic lab=po2_1}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l578 sig_type=std_logic lab=po2_m}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l579 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 1920 0 0 {name=l580 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MPOC2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1890 0 0 {name=l581 sig_type=std_logic lab=po2_m}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l582 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l583 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1920 0 0 {name=l584 sig_type=std_logic lab=vdda}
T {source steering} 0 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l585 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l586 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l587 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l588 sig_type=std_logic lab=vdda}
T {minimum size, least charge onto node} 40 2114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MNSD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 2050 0 0 {name=l589 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l590 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l591 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l592 sig_type=std_logic lab=vss}
T {long enough to pass 20 nA at vgs = vmid, ss_cold} 460 2114 0 0 0.2 0.2 {}
T {power-down} 0 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MKN_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l593 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l594 sig_type=std_logic lab=mkn_1}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l595 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l596 sig_type=std_logic lab=vss}
T {three in series, least leakage out of the diode} 40 2274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2240 0 0 {name=MKN_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 2210 0 0 {name=l597 sig_type=std_logic lab=mkn_1}
C {devices/lab_pin.sym} 440 2270 0 0 {name=l598 sig_type=std_logic lab=mkn_2}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l599 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 2240 0 0 {name=l600 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MKN_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 2210 0 0 {name=l601 sig_type=std_logic lab=mkn_2}
C {devices/lab_pin.sym} 860 2270 0 0 {name=l602 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l603 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 860 2240 0 0 {name=l604 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2240 0 0 {name=MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1280 2210 0 0 {name=l605 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l606 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l607 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1280 2240 0 0 {name=l608 sig_type=std_logic lab=vdda}
T {1 um leaks least into the diode} 1300 2274 0 0 0.2 0.2 {}
