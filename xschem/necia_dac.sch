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
T {nmos reference, 10 halves} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR_1 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nr_1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ten halves, segment nodes strapped; narrow and long lifts the gate above the cascode headroom} 40 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNR_2 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=nr_2}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=nr_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 of 10 in series} 460 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNR_3 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nr_3}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=nr_2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3 of 10 in series} 880 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNR_4 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=nr_4}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=nr_3}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 of 10 in series} 1300 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNR_5 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=nr_5}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=nr_4}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 of 10 in series} 1720 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNR_6 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=nr_6}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 sig_type=std_logic lab=nr_5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {6 of 10 in series} 2140 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNR_7 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l25 sig_type=std_logic lab=nr_7}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l26 sig_type=std_logic lab=nr_6}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l27 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {7 of 10 in series} 2560 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MNR_8 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l29 sig_type=std_logic lab=nr_8}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l30 sig_type=std_logic lab=nr_7}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 of 10 in series} 2980 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNR_9 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=nr_9}
C {devices/lab_pin.sym} 20 190 0 0 {name=l34 sig_type=std_logic lab=nr_8}
C {devices/lab_pin.sym} -20 160 0 0 {name=l35 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {9 of 10 in series} 40 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=MNR_10 l=10u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 130 0 0 {name=l37 sig_type=std_logic lab=nrm}
C {devices/lab_pin.sym} 440 190 0 0 {name=l38 sig_type=std_logic lab=nr_9}
C {devices/lab_pin.sym} 400 160 0 0 {name=l39 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {10 of 10 in series} 460 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=MNRC_1 l=10u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=nrc_1}
C {devices/lab_pin.sym} 860 190 0 0 {name=l42 sig_type=std_logic lab=nrm}
C {devices/lab_pin.sym} 820 160 0 0 {name=l43 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lower half of a 20 um cascode, sits in triode} 880 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 160 0 0 {name=MNRC_2 l=10u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l45 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l46 sig_type=std_logic lab=nrc_1}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l47 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {one per unit, same density as the output} 1300 194 0 0 0.2 0.2 {}
T {nmos output, two halves} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNO_1 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=no_1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l51 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {two halves, segment nodes strapped} 40 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MNO_2 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 290 0 0 {name=l53 sig_type=std_logic lab=no_2}
C {devices/lab_pin.sym} 440 350 0 0 {name=l54 sig_type=std_logic lab=no_1}
C {devices/lab_pin.sym} 400 320 0 0 {name=l55 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 of 10 in series} 460 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNO_3 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 290 0 0 {name=l57 sig_type=std_logic lab=no_3}
C {devices/lab_pin.sym} 860 350 0 0 {name=l58 sig_type=std_logic lab=no_2}
C {devices/lab_pin.sym} 820 320 0 0 {name=l59 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 860 320 0 0 {name=l60 sig_type=std_logic lab=vss}
T {3 of 10 in series} 880 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNO_4 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l61 sig_type=std_logic lab=no_4}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l62 sig_type=std_logic lab=no_3}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l63 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {4 of 10 in series} 1300 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MNO_5 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l65 sig_type=std_logic lab=no_5}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l66 sig_type=std_logic lab=no_4}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l67 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {5 of 10 in series} 1720 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MNO_6 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l69 sig_type=std_logic lab=no_6}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l70 sig_type=std_logic lab=no_5}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l71 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l72 sig_type=std_logic lab=vss}
T {6 of 10 in series} 2140 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MNO_7 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l73 sig_type=std_logic lab=no_7}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l74 sig_type=std_logic lab=no_6}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l75 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l76 sig_type=std_logic lab=vss}
T {7 of 10 in series} 2560 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 320 0 0 {name=MNO_8 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2960 290 0 0 {name=l77 sig_type=std_logic lab=no_8}
C {devices/lab_pin.sym} 2960 350 0 0 {name=l78 sig_type=std_logic lab=no_7}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l79 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l80 sig_type=std_logic lab=vss}
T {8 of 10 in series} 2980 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNO_9 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l81 sig_type=std_logic lab=no_9}
C {devices/lab_pin.sym} 20 510 0 0 {name=l82 sig_type=std_logic lab=no_8}
C {devices/lab_pin.sym} -20 480 0 0 {name=l83 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l84 sig_type=std_logic lab=vss}
T {9 of 10 in series} 40 514 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MNO_10 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 450 0 0 {name=l85 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 440 510 0 0 {name=l86 sig_type=std_logic lab=no_9}
C {devices/lab_pin.sym} 400 480 0 0 {name=l87 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 440 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {10 of 10 in series} 460 514 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MNOC_1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 860 450 0 0 {name=l89 sig_type=std_logic lab=noc_1}
C {devices/lab_pin.sym} 860 510 0 0 {name=l90 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 820 480 0 0 {name=l91 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 480 0 0 {name=l92 sig_type=std_logic lab=vss}
T {lower half of a 20 um cascode, sits in triode} 880 514 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=MNOC_2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l93 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l94 sig_type=std_logic lab=noc_1}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l95 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l96 sig_type=std_logic lab=vss}
T {narrow and long for gain, small switched drain} 1300 514 0 0 0.2 0.2 {}
T {sink steering} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 610 0 0 {name=l97 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 20 670 0 0 {name=l98 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} -20 640 0 0 {name=l99 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 20 640 0 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum size, least charge onto node} 40 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MPSD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 610 0 0 {name=l101 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 440 670 0 0 {name=l102 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 400 640 0 0 {name=l103 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 440 640 0 0 {name=l104 sig_type=std_logic lab=dump}
T {own n-well on dump, so it passes 20 nA at vsg = vmid} 460 674 0 0 0.2 0.2 {}
T {pmos reference, 10 halves} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPR_1 l=10u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 830 0 0 {name=l106 sig_type=std_logic lab=pr_1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l107 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {ten halves, segment nodes strapped} 40 834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPR_2 l=10u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 770 0 0 {name=l109 sig_type=std_logic lab=pr_1}
C {devices/lab_pin.sym} 440 830 0 0 {name=l110 sig_type=std_logic lab=prm}
C {devices/lab_pin.sym} 400 800 0 0 {name=l111 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 800 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {2 of 2 in series} 460 834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MPRC l=1u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 860 770 0 0 {name=l113 sig_type=std_logic lab=prm}
C {devices/lab_pin.sym} 860 830 0 0 {name=l114 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 800 0 0 {name=l115 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 800 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {one per unit, same density as the output} 880 834 0 0 0.2 0.2 {}
T {pmos output, two halves} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPO_1 l=10u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l117 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 990 0 0 {name=l118 sig_type=std_logic lab=po_1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l119 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 960 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {two halves, segment nodes strapped} 40 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MPO_2 l=10u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 930 0 0 {name=l121 sig_type=std_logic lab=po_1}
C {devices/lab_pin.sym} 440 990 0 0 {name=l122 sig_type=std_logic lab=pom}
C {devices/lab_pin.sym} 400 960 0 0 {name=l123 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 960 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {2 of 2 in series} 460 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MPOC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 860 930 0 0 {name=l125 sig_type=std_logic lab=pom}
C {devices/lab_pin.sym} 860 990 0 0 {name=l126 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 820 960 0 0 {name=l127 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 960 0 0 {name=l128 sig_type=std_logic lab=vdda}
T {narrow, keeps the switched drain small} 880 994 0 0 0.2 0.2 {}
T {source steering} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l129 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l130 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l131 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {minimum size, least charge onto node} 40 1154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1120 0 0 {name=MNSD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 1090 0 0 {name=l133 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l134 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l135 sig_type=std_logic lab=dpm}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l136 sig_type=std_logic lab=vss}
T {long enough to pass 20 nA at vgs = vmid, ss_cold} 460 1154 0 0 0.2 0.2 {}
T {power-down} 0 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MKN_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l137 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l138 sig_type=std_logic lab=mkn_1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l139 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l140 sig_type=std_logic lab=vss}
T {three in series, least leakage out of the diode} 40 1314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MKN_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 440 1250 0 0 {name=l141 sig_type=std_logic lab=mkn_1}
C {devices/lab_pin.sym} 440 1310 0 0 {name=l142 sig_type=std_logic lab=mkn_2}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l143 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 1280 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MKN_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 860 1250 0 0 {name=l145 sig_type=std_logic lab=mkn_2}
C {devices/lab_pin.sym} 860 1310 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l147 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 860 1280 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1280 0 0 {name=MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l149 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1310 0 0 {name=l150 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l151 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=l152 sig_type=std_logic lab=vdda}
T {1 um leaks least into the diode} 1300 1314 0 0 0.2 0.2 {}
T {wire loads} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l153 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire estimate} 20 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1440 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l155 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire estimate} 440 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1440 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l157 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire estimate} 860 1474 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1440 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 1410 0 0 {name=l159 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l160 sig_type=std_logic lab=vdda}
T {wire estimate} 1280 1474 0 0 0.2 0.2 {}
