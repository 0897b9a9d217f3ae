v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {lab=A0}
C {ipin.sym} -400 -450 0 0 {lab=A0B}
C {ipin.sym} -400 -400 0 0 {lab=A1}
C {ipin.sym} -400 -350 0 0 {lab=A1B}
C {opin.sym} -300 -300 0 0 {lab=P0}
C {opin.sym} -300 -250 0 0 {lab=P1}
C {opin.sym} -300 -200 0 0 {lab=P2}
C {opin.sym} -300 -150 0 0 {lab=P3}
C {iopin.sym} -300 -100 0 0 {lab=VDDP}
C {iopin.sym} -300 -50 0 0 {lab=VDD}
C {iopin.sym} -300 0 0 0 {lab=VSS}
T {P0 = nor(A1, A0)} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP_P0_A1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.222p ad=0.132p ps=1.94u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 1 {lab=VDDP}
C {lab_pin.sym} -20 -300 0 0 {lab=A1}
C {lab_pin.sym} 20 -270 0 1 {lab=stack0}
C {lab_pin.sym} 20 -300 0 1 {lab=VDD}
T {2x nmos: series pair} -60 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_P0_A0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.132p ad=0.222p ps=1.04u pd=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {lab=stack0}
C {lab_pin.sym} -20 -100 0 0 {lab=A0}
C {lab_pin.sym} 20 -70 0 1 {lab=P0}
C {lab_pin.sym} 20 -100 0 1 {lab=VDD}
T {2x nmos: series pair} -60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN_P0_A1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 120 0 1 {lab=P0}
C {lab_pin.sym} -20 150 0 0 {lab=A1}
C {lab_pin.sym} 20 180 0 1 {lab=VSS}
C {lab_pin.sym} 20 150 0 1 {lab=VSS}
T {2x minimum} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=MN_P0_A0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 270 120 0 1 {lab=P0}
C {lab_pin.sym} 230 150 0 0 {lab=A0}
C {lab_pin.sym} 270 180 0 1 {lab=VSS}
C {lab_pin.sym} 270 150 0 1 {lab=VSS}
T {2x minimum} 190 205 0 0 0.2 0.2 {}
T {P1 = nor(A1, A0B)} 580 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP_P1_A1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.222p ad=0.132p ps=1.94u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 1 {lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {lab=A1}
C {lab_pin.sym} 620 -270 0 1 {lab=stack1}
C {lab_pin.sym} 620 -300 0 1 {lab=VDD}
T {2x nmos: series pair} 540 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_P1_A0B w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.132p ad=0.222p ps=1.04u pd=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 1 {lab=stack1}
C {lab_pin.sym} 580 -100 0 0 {lab=A0B}
C {lab_pin.sym} 620 -70 0 1 {lab=P1}
C {lab_pin.sym} 620 -100 0 1 {lab=VDD}
T {2x nmos: series pair} 540 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN_P1_A1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 120 0 1 {lab=P1}
C {lab_pin.sym} 580 150 0 0 {lab=A1}
C {lab_pin.sym} 620 180 0 1 {lab=VSS}
C {lab_pin.sym} 620 150 0 1 {lab=VSS}
T {2x minimum} 540 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=MN_P1_A0B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 120 0 1 {lab=P1}
C {lab_pin.sym} 830 150 0 0 {lab=A0B}
C {lab_pin.sym} 870 180 0 1 {lab=VSS}
C {lab_pin.sym} 870 150 0 1 {lab=VSS}
T {2x minimum} 790 205 0 0 0.2 0.2 {}
T {P2 = nor(A1B, A0)} 1180 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP_P2_A1B w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.222p ad=0.132p ps=1.94u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -330 0 1 {lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {lab=A1B}
C {lab_pin.sym} 1220 -270 0 1 {lab=stack2}
C {lab_pin.sym} 1220 -300 0 1 {lab=VDD}
T {2x nmos: series pair} 1140 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP_P2_A0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.132p ad=0.222p ps=1.04u pd=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {lab=stack2}
C {lab_pin.sym} 1180 -100 0 0 {lab=A0}
C {lab_pin.sym} 1220 -70 0 1 {lab=P2}
C {lab_pin.sym} 1220 -100 0 1 {lab=VDD}
T {2x nmos: series pair} 1140 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN_P2_A1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 120 0 1 {lab=P2}
C {lab_pin.sym} 1180 150 0 0 {lab=A1B}
C {lab_pin.sym} 1220 180 0 1 {lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {lab=VSS}
T {2x minimum} 1140 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 150 0 0 {name=MN_P2_A0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1470 120 0 1 {lab=P2}
C {lab_pin.sym} 1430 150 0 0 {lab=A0}
C {lab_pin.sym} 1470 180 0 1 {lab=VSS}
C {lab_pin.sym} 1470 150 0 1 {lab=VSS}
T {2x minimum} 1390 205 0 0 0.2 0.2 {}
T {P3 = nor(A1B, A0B)} 1780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP_P3_A1B w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.222p ad=0.132p ps=1.94u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -330 0 1 {lab=VDDP}
C {lab_pin.sym} 1780 -300 0 0 {lab=A1B}
C {lab_pin.sym} 1820 -270 0 1 {lab=stack3}
C {lab_pin.sym} 1820 -300 0 1 {lab=VDD}
T {2x nmos: series pair} 1740 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP_P3_A0B w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.132p ad=0.222p ps=1.04u pd=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -130 0 1 {lab=stack3}
C {lab_pin.sym} 1780 -100 0 0 {lab=A0B}
C {lab_pin.sym} 1820 -70 0 1 {lab=P3}
C {lab_pin.sym} 1820 -100 0 1 {lab=VDD}
T {2x nmos: series pair} 1740 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MN_P3_A1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 120 0 1 {lab=P3}
C {lab_pin.sym} 1780 150 0 0 {lab=A1B}
C {lab_pin.sym} 1820 180 0 1 {lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {lab=VSS}
T {2x minimum} 1740 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 150 0 0 {name=MN_P3_A0B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.111p ad=0.066p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2070 120 0 1 {lab=P3}
C {lab_pin.sym} 2030 150 0 0 {lab=A0B}
C {lab_pin.sym} 2070 180 0 1 {lab=VSS}
C {lab_pin.sym} 2070 150 0 1 {lab=VSS}
T {2x minimum} 1990 205 0 0 0.2 0.2 {}
