v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=LE}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=PDC}
C {opin.sym} -400 -300 0 0 {name=p4 lab=Q}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VSS}

T {latch enable} -20 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.1065p ps=1.28u pd=1.31u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=LE}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=le_b}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {local inverter, two gates} 60 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNL w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=LE}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=le_b}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {minimum} 60 -140 0 0 0.2 0.2 {}

T {bitline sense} 280 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.37p ad=0.48p ps=2.74u pd=2.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 320 -330 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {w 1u: trip 0.57 V at ss_cold, wider loads the bitline} 360 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.117p ps=1.34u pd=1.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=BL}
C {lab_pin.sym} 320 -130 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
T {minimum: skews the trip up} 360 -140 0 0 0.2 0.2 {}

T {latch, open while LE is high} 580 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.027p ps=1.28u pd=0.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -300 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 620 -330 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=latch_p}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDD}
T {w 0.3u: read 1 only, small sense load} 660 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.027p ad=0.162p ps=0.48u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -100 0 0 {name=l21 lab=le_b}
C {lab_pin.sym} 620 -130 0 0 {name=l22 lab=latch_p}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=latch}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VDD}
T {w 0.3u: read 1 only} 660 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.045p ad=0.27p ps=0.68u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 100 0 0 {name=l25 lab=LE}
C {lab_pin.sym} 620 70 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=latch_n}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=VSS}
T {w 0.5u: read 0 path} 660 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.045p ps=1.68u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 620 270 0 0 {name=l30 lab=latch_n}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VSS}
T {w 0.5u: read 0 path} 660 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17525p ad=0.5p ps=1.41u pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 -300 0 0 {name=l33 lab=latch}
C {lab_pin.sym} 920 -330 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 920 -270 0 0 {name=l35 lab=latch_b}
C {lab_pin.sym} 920 -300 0 0 {name=l36 lab=VDD}
T {w 1u: read 0 path, drives the nor2} 960 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MN3 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.08175p ad=0.225p ps=0.86u pd=1.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 -100 0 0 {name=l37 lab=latch}
C {lab_pin.sym} 920 -130 0 0 {name=l38 lab=latch_b}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=VSS}
T {w 0.45u: read 1 path} 960 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17525p ad=0.0135p ps=1.41u pd=0.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=latch_b}
C {lab_pin.sym} 1220 -330 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=keep_p}
C {lab_pin.sym} 1220 -300 0 0 {name=l44 lab=VDD}
T {minimum keeper} 1260 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0135p ad=0.1365p ps=0.33u pd=1.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -100 0 0 {name=l45 lab=LE}
C {lab_pin.sym} 1220 -130 0 0 {name=l46 lab=keep_p}
C {lab_pin.sym} 1220 -70 0 0 {name=l47 lab=latch}
C {lab_pin.sym} 1220 -100 0 0 {name=l48 lab=VDD}
T {minimum keeper} 1260 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0135p ad=0.1365p ps=0.33u pd=1.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 100 0 0 {name=l49 lab=le_b}
C {lab_pin.sym} 1220 70 0 0 {name=l50 lab=latch}
C {lab_pin.sym} 1220 130 0 0 {name=l51 lab=keep_n}
C {lab_pin.sym} 1220 100 0 0 {name=l52 lab=VSS}
T {minimum keeper} 1260 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.08175p ad=0.0135p ps=0.86u pd=0.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 300 0 0 {name=l53 lab=latch_b}
C {lab_pin.sym} 1220 270 0 0 {name=l54 lab=keep_n}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=VSS}
T {minimum keeper} 1260 260 0 0 0.2 0.2 {}

T {Q driver on VDD} 1480 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP6 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.152p ps=2.68u pd=1.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 -300 0 0 {name=l57 lab=PDC}
C {lab_pin.sym} 1520 -330 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1520 -270 0 0 {name=l59 lab=nor_p}
C {lab_pin.sym} 1520 -300 0 0 {name=l60 lab=VDD}
T {l 0.3u: leakage sweep at ff_hot, 0.54 nA with the full VDD in power-down} 1560 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP7 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.152p ad=0.272p ps=1.32u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 -100 0 0 {name=l61 lab=latch_b}
C {lab_pin.sym} 1520 -130 0 0 {name=l62 lab=nor_p}
C {lab_pin.sym} 1520 -70 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 1520 -100 0 0 {name=l64 lab=VDD}
T {w 0.8u: Q rise 0.6 ns after LE at ss_cold} 1560 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN6 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.16425p ps=2.48u pd=1.39u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 100 0 0 {name=l65 lab=latch_b}
C {lab_pin.sym} 1520 70 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 1520 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l68 lab=VSS}
T {w 0.9u: read 0 into 10 fF and one inv_1} 1560 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.16425p ps=1.34u pd=1.39u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 300 0 0 {name=l69 lab=PDC}
C {lab_pin.sym} 1520 270 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 1520 330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l72 lab=VSS}
T {minimum: holds Q low, gate tunnelling in power-down} 1560 260 0 0 0.2 0.2 {}
