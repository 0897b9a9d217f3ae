v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=G}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=GB}
C {opin.sym} -400 -300 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -260 0 0 {name=p5 lab=QB}
C {iopin.sym} -500 -140 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -500 -100 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -60 0 0 {name=p8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.081p ps=2.48u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=input_p}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {gates only: D is a macro pin} 60 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.081p ad=0.15825p ps=1.08u pd=1.31u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=GB}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=input_p}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
T {clock next to the output: fast close} 60 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.054p ad=0.10725p ps=0.78u pd=1.01u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=G}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=input_n}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {w 0.6u: QB leaves the cell for the predecoder} 60 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.054p ps=1.88u pd=0.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=D}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=input_n}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {w 0.6u: QB through before the latch closes} 60 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15375p ad=0.306p ps=1.64u pd=2.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 320 -130 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VDD}
T {drives up to 20 fF of wiring} 360 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.12725p ad=0.204p ps=1.44u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 320 70 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 320 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=VSS}
T {drives up to 20 fF of wiring} 360 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.15375p ad=0.0135p ps=1.64u pd=0.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 620 -330 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=keep_p}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VDD}
T {minimum keeper} 660 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0135p ad=0.15825p ps=0.33u pd=1.31u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=G}
C {lab_pin.sym} 620 -130 0 0 {name=l30 lab=keep_p}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=VDD}
T {minimum keeper} 660 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0135p ad=0.10725p ps=0.33u pd=1.01u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 100 0 0 {name=l33 lab=GB}
C {lab_pin.sym} 620 70 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=keep_n}
C {lab_pin.sym} 620 100 0 0 {name=l36 lab=VSS}
T {minimum keeper} 660 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.12725p ad=0.0135p ps=1.44u pd=0.33u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=keep_n}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=VSS}
T {minimum keeper} 660 260 0 0 0.2 0.2 {}
