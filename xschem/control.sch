v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {lab=CLK}
C {ipin.sym} -600 -650 0 0 {lab=CE}
C {ipin.sym} -600 -600 0 0 {lab=WE}
C {ipin.sym} -600 -550 0 0 {lab=PDB}
C {opin.sym} -500 -500 0 0 {lab=CLKE}
C {opin.sym} -500 -450 0 0 {lab=WEN}
C {opin.sym} -500 -400 0 0 {lab=LE}
C {opin.sym} -500 -350 0 0 {lab=PCHB}
C {opin.sym} -500 -300 0 0 {lab=LATG}
C {opin.sym} -500 -250 0 0 {lab=LATGB}
C {iopin.sym} -500 -200 0 0 {lab=VDDP}
C {iopin.sym} -500 -150 0 0 {lab=VDD}
C {iopin.sym} -500 -100 0 0 {lab=VSS}
T {write enable complement} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_WEB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.1005p ps=0.71u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {lab=WE}
C {lab_pin.sym} 20 30 0 1 {lab=web}
C {lab_pin.sym} 20 0 0 1 {lab=VDD}
T {minimum: WE is latched early} -80 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN_WEB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1072p ad=0.1005p ps=1.01u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {lab=web}
C {lab_pin.sym} -20 300 0 0 {lab=WE}
C {lab_pin.sym} 20 330 0 1 {lab=VSS}
C {lab_pin.sym} 20 300 0 1 {lab=VSS}
T {minimum} -80 345 0 0 0.2 0.2 {}
T {enable = CE.PDB} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_ENABLE_CE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1005p ad=0.0555p ps=1.34u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {lab=CE}
C {lab_pin.sym} 420 30 0 1 {lab=enable_b}
C {lab_pin.sym} 420 0 0 1 {lab=VDD}
T {minimum: settles in the low phase} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_ENABLE_PDB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.0555p ps=0.71u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 780 0 0 0 {lab=PDB}
C {lab_pin.sym} 820 30 0 1 {lab=enable_b}
C {lab_pin.sym} 820 0 0 1 {lab=VDD}
T {minimum} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN_ENABLE_CE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.066p ad=0.111p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 1 {lab=enable_b}
C {lab_pin.sym} 580 300 0 0 {lab=CE}
C {lab_pin.sym} 620 330 0 1 {lab=enable_stack}
C {lab_pin.sym} 620 300 0 1 {lab=VSS}
T {2x: series pair} 520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN_ENABLE_PDB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0615p ad=0.066p ps=0.71u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {lab=enable_stack}
C {lab_pin.sym} 580 500 0 0 {lab=PDB}
C {lab_pin.sym} 620 530 0 1 {lab=VSS}
C {lab_pin.sym} 620 500 0 1 {lab=VSS}
T {2x: series pair} 520 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_ENABLE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.102p ps=0.71u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {lab=enable_b}
C {lab_pin.sym} 1220 30 0 1 {lab=enable}
C {lab_pin.sym} 1220 0 0 1 {lab=VDD}
T {small: one nand2 input} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN_ENABLE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0615p ad=0.102p ps=0.71u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 1 {lab=enable}
C {lab_pin.sym} 1180 300 0 0 {lab=enable_b}
C {lab_pin.sym} 1220 330 0 1 {lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {lab=VSS}
T {small: one nand2 input} 1120 345 0 0 0.2 0.2 {}
T {CLKE = CLK.enable, CLK at the output} -20 880 0 0 0.3 0.3 {}
T {CE and PDB are combined ahead of the clock to leave CLK a two-high
stack, which keeps CLKE within 0.2 ns at ss_cold.} -20 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_CLKE_CLK w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.1035p ps=1.88u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {lab=CLK}
C {lab_pin.sym} 20 1030 0 1 {lab=clke_b}
C {lab_pin.sym} 20 1000 0 1 {lab=VDD}
T {W 0.6u: CLKE fall after CLK fall} -80 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP_CLKE_ENABLE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.243p ad=0.1035p ps=1.88u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 1 {lab=VDDP}
C {lab_pin.sym} 380 1000 0 0 {lab=enable}
C {lab_pin.sym} 420 1030 0 1 {lab=clke_b}
C {lab_pin.sym} 420 1000 0 1 {lab=VDD}
T {small: enable is static} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MN_CLKE_CLK w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.228p ad=0.408p ps=1.58u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1270 0 1 {lab=clke_b}
C {lab_pin.sym} 180 1300 0 0 {lab=CLK}
C {lab_pin.sym} 220 1330 0 1 {lab=clke_stack}
C {lab_pin.sym} 220 1300 0 1 {lab=VSS}
T {W 1.2u: CLK to CLKE rise} 120 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MN_CLKE_ENABLE w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2122p ad=0.228p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 1 {lab=clke_stack}
C {lab_pin.sym} 180 1500 0 0 {lab=enable}
C {lab_pin.sym} 220 1530 0 1 {lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {lab=VSS}
T {W 1.2u: matches the stack} 120 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP_CLKE w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.753p ad=0.57p ps=5.56u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 1000 0 0 {lab=clke_b}
C {lab_pin.sym} 820 1030 0 1 {lab=CLKE}
C {lab_pin.sym} 820 1000 0 1 {lab=VDD}
T {W 3u: 16 nand3 inputs, 2 nand2 and wire} 720 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN_CLKE w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4673p ad=0.285p ps=3.76u pd=2.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1270 0 1 {lab=CLKE}
C {lab_pin.sym} 780 1300 0 0 {lab=clke_b}
C {lab_pin.sym} 820 1330 0 1 {lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {lab=VSS}
T {W 1.5u: word line off before precharge} 720 1345 0 0 0.2 0.2 {}
T {WEN = CLKE.WE} -20 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP_WEN_CLKE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.1035p ps=1.88u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 2000 0 0 {lab=CLKE}
C {lab_pin.sym} 20 2030 0 1 {lab=wen_b}
C {lab_pin.sym} 20 2000 0 1 {lab=VDD}
T {W 0.6u: WEN fall after CLKE fall} -80 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MP_WEN_WE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1655p ad=0.1035p ps=1.38u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1970 0 1 {lab=VDDP}
C {lab_pin.sym} 380 2000 0 0 {lab=WE}
C {lab_pin.sym} 420 2030 0 1 {lab=wen_b}
C {lab_pin.sym} 420 2000 0 1 {lab=VDD}
T {small: WE is static} 320 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MN_WEN_CLKE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.114p ad=0.204p ps=0.98u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2270 0 1 {lab=wen_b}
C {lab_pin.sym} 180 2300 0 0 {lab=CLKE}
C {lab_pin.sym} 220 2330 0 1 {lab=wen_stack}
C {lab_pin.sym} 220 2300 0 1 {lab=VSS}
T {W 0.6u: drives the 2u inverter} 120 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MN_WEN_WE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1105p ad=0.114p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2470 0 1 {lab=wen_stack}
C {lab_pin.sym} 180 2500 0 0 {lab=WE}
C {lab_pin.sym} 220 2530 0 1 {lab=VSS}
C {lab_pin.sym} 220 2500 0 1 {lab=VSS}
T {W 0.6u: matches the stack} 120 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP_WEN w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.5055p ad=0.38p ps=4.06u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 2000 0 0 {lab=wen_b}
C {lab_pin.sym} 820 2030 0 1 {lab=WEN}
C {lab_pin.sym} 820 2000 0 1 {lab=VDD}
T {W 2u: 8 write drivers and wire} 720 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=MN_WEN w=1u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2805p ad=0.19p ps=2.66u pd=1.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2270 0 1 {lab=WEN}
C {lab_pin.sym} 780 2300 0 0 {lab=wen_b}
C {lab_pin.sym} 820 2330 0 1 {lab=VSS}
C {lab_pin.sym} 820 2300 0 1 {lab=VSS}
T {W 1u: write release before precharge} 720 2345 0 0 0.2 0.2 {}
T {LE = CLKE.web} -20 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MP_LE_CLKE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.1035p ps=1.88u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 3000 0 0 {lab=CLKE}
C {lab_pin.sym} 20 3030 0 1 {lab=le_b}
C {lab_pin.sym} 20 3000 0 1 {lab=VDD}
T {W 0.6u: LE fall after CLKE fall} -80 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MP_LE_WEB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.1035p ps=0.71u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2970 0 1 {lab=VDDP}
C {lab_pin.sym} 380 3000 0 0 {lab=web}
C {lab_pin.sym} 420 3030 0 1 {lab=le_b}
C {lab_pin.sym} 420 3000 0 1 {lab=VDD}
T {small: web is static} 320 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MN_LE_CLKE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.114p ad=0.204p ps=0.98u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3270 0 1 {lab=le_b}
C {lab_pin.sym} 180 3300 0 0 {lab=CLKE}
C {lab_pin.sym} 220 3330 0 1 {lab=le_stack}
C {lab_pin.sym} 220 3300 0 1 {lab=VSS}
T {W 0.6u: as for WEN} 120 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=MN_LE_WEB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1072p ad=0.114p ps=1.01u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 3470 0 1 {lab=le_stack}
C {lab_pin.sym} 180 3500 0 0 {lab=web}
C {lab_pin.sym} 220 3530 0 1 {lab=VSS}
C {lab_pin.sym} 220 3500 0 1 {lab=VSS}
T {W 0.6u: matches the stack} 120 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MP_LE w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 3000 0 0 {lab=le_b}
C {lab_pin.sym} 820 3030 0 1 {lab=LE}
C {lab_pin.sym} 820 3000 0 1 {lab=VDD}
T {W 1.2u: 8 read latches and wire} 720 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MN_LE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 3270 0 1 {lab=LE}
C {lab_pin.sym} 780 3300 0 0 {lab=le_b}
C {lab_pin.sym} 820 3330 0 1 {lab=VSS}
C {lab_pin.sym} 820 3300 0 1 {lab=VSS}
T {W 0.6u: latch closed before precharge} 720 3345 0 0 0.2 0.2 {}
T {precharge delay} -20 3880 0 0 0.3 0.3 {}
T {Only the fall of clock_delayed is slow. Stages 2 and 3 use L 0.6u devices
on the edges that follow a CLK fall. Precharge therefore turns on late but
still turns off with CLK, which drives the NOR2 directly. A wake brings the
chain up as if CLK had just fallen, so the last stage pulls up weakly and
clock_delayed stays low enough for precharge and LATG to follow VDDP.} -20 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MP_DELAY1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.10125p ad=0.111p ps=0.975u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 4000 0 0 {lab=CLK}
C {lab_pin.sym} 20 4030 0 1 {lab=delay1}
C {lab_pin.sym} 20 4000 0 1 {lab=VDD}
T {W 0.3u: up ahead of the chain at a wake} -80 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4300 0 0 {name=MN_DELAY1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4270 0 1 {lab=delay1}
C {lab_pin.sym} -20 4300 0 0 {lab=CLK}
C {lab_pin.sym} 20 4330 0 1 {lab=VSS}
C {lab_pin.sym} 20 4300 0 1 {lab=VSS}
T {minimum} -80 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4000 0 0 {name=MP_DELAY2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.10125p ad=0.1815p ps=0.975u pd=1.81u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 3970 0 1 {lab=VDDP}
C {lab_pin.sym} 380 4000 0 0 {lab=delay1}
C {lab_pin.sym} 420 4030 0 1 {lab=delay2}
C {lab_pin.sym} 420 4000 0 1 {lab=VDD}
T {W 0.3u: fast rise with CLK} 320 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=MN_DELAY2 w=0.15u l=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 4270 0 1 {lab=delay2}
C {lab_pin.sym} 380 4300 0 0 {lab=delay1}
C {lab_pin.sym} 420 4330 0 1 {lab=VSS}
C {lab_pin.sym} 420 4300 0 1 {lab=VSS}
T {L 0.6u: slow fall, 100 ps margin at ff_hot} 320 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=MP_DELAY3 w=0.15u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 3970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 4000 0 0 {lab=delay2}
C {lab_pin.sym} 820 4030 0 1 {lab=delay3}
C {lab_pin.sym} 820 4000 0 1 {lab=VDD}
T {L 0.6u: slow rise, 100 ps margin at ff_hot} 720 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4300 0 0 {name=MN_DELAY3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.12525p ad=0.1815p ps=1.135u pd=1.81u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 4270 0 1 {lab=delay3}
C {lab_pin.sym} 780 4300 0 0 {lab=delay2}
C {lab_pin.sym} 820 4330 0 1 {lab=VSS}
C {lab_pin.sym} 820 4300 0 1 {lab=VSS}
T {W 0.3u: fast fall with CLK} 720 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4000 0 0 {name=MP_DELAY4 w=0.15u l=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 3970 0 1 {lab=VDDP}
C {lab_pin.sym} 1180 4000 0 0 {lab=delay3}
C {lab_pin.sym} 1220 4030 0 1 {lab=clock_delayed}
C {lab_pin.sym} 1220 4000 0 1 {lab=VDD}
T {L 0.45u: weak, see above} 1120 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4300 0 0 {name=MN_DELAY4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.12525p ad=0.159p ps=1.135u pd=1.66u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 4270 0 1 {lab=clock_delayed}
C {lab_pin.sym} 1180 4300 0 0 {lab=delay3}
C {lab_pin.sym} 1220 4330 0 1 {lab=VSS}
C {lab_pin.sym} 1220 4300 0 1 {lab=VSS}
T {W 0.3u: drives one nor2} 1120 4345 0 0 0.2 0.2 {}
T {PCHB = CLK + clock_delayed} -20 4880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MP_PRECHARGE_CLK w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.152p ps=2.28u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 5000 0 0 {lab=CLK}
C {lab_pin.sym} 20 5030 0 1 {lab=precharge_stack}
C {lab_pin.sym} 20 5000 0 1 {lab=VDD}
T {W 0.8u: precharge up with VDDP at a wake} -80 5045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MP_PRECHARGE_DELAY w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.152p ad=0.304p ps=1.18u pd=2.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5170 0 1 {lab=precharge_stack}
C {lab_pin.sym} -20 5200 0 0 {lab=clock_delayed}
C {lab_pin.sym} 20 5230 0 1 {lab=precharge}
C {lab_pin.sym} 20 5200 0 1 {lab=VDD}
T {W 0.8u: as above} -80 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5450 0 0 {name=MN_PRECHARGE_CLK w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.5055p ad=0.5055p ps=4.06u pd=4.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5420 0 1 {lab=precharge}
C {lab_pin.sym} -20 5450 0 0 {lab=CLK}
C {lab_pin.sym} 20 5480 0 1 {lab=VSS}
C {lab_pin.sym} 20 5450 0 1 {lab=VSS}
T {W 2u: precharge off before any word line} -80 5495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5450 0 0 {name=MN_PRECHARGE_DELAY w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1655p ad=0.1655p ps=1.38u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 5420 0 1 {lab=precharge}
C {lab_pin.sym} 380 5450 0 0 {lab=clock_delayed}
C {lab_pin.sym} 420 5480 0 1 {lab=VSS}
C {lab_pin.sym} 420 5450 0 1 {lab=VSS}
T {W 0.3u: only holds the node} 320 5495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5000 0 0 {name=MP_PCHB w=6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=1.344p ad=1.14p ps=9.32u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 4970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 5000 0 0 {lab=precharge}
C {lab_pin.sym} 820 5030 0 1 {lab=PCHB}
C {lab_pin.sym} 820 5000 0 1 {lab=VDD}
T {W 6u: 25 fF of precharge gates, off fast} 720 5045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5300 0 0 {name=MN_PCHB w=1.5u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=0.4071p ad=0.285p ps=4.12u pd=3.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 5270 0 1 {lab=PCHB}
C {lab_pin.sym} 780 5300 0 0 {lab=precharge}
C {lab_pin.sym} 820 5330 0 1 {lab=VSS}
C {lab_pin.sym} 820 5300 0 1 {lab=VSS}
T {W 1.5u: turn-on is not critical} 720 5345 0 0 0.2 0.2 {}
T {LATG = nor(CLK, PCHB)} -20 5880 0 0 0.3 0.3 {}
T {CLK closes the input latches one gate after its rise, which keeps the hold
short at ff_hot. PCHB reopens them only once precharge is back on.} -20 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MP_LATG_CLK w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3315p ad=0.342p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5970 0 1 {lab=VDDP}
C {lab_pin.sym} -20 6000 0 0 {lab=CLK}
C {lab_pin.sym} 20 6030 0 1 {lab=latg_stack}
C {lab_pin.sym} 20 6000 0 1 {lab=VDD}
T {W 1.8u: 40 fF on LATG, latches open soon after a wake} -80 6045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6200 0 0 {name=MP_LATG_PCHB w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.342p ad=0.612p ps=2.18u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 6170 0 1 {lab=latg_stack}
C {lab_pin.sym} -20 6200 0 0 {lab=PCHB}
C {lab_pin.sym} 20 6230 0 1 {lab=LATG}
C {lab_pin.sym} 20 6200 0 1 {lab=VDD}
T {W 1.8u: as above} -80 6245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6450 0 0 {name=MN_LATG_CLK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.16812p ad=0.1655p ps=1.38u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 6420 0 1 {lab=LATG}
C {lab_pin.sym} -20 6450 0 0 {lab=CLK}
C {lab_pin.sym} 20 6480 0 1 {lab=VSS}
C {lab_pin.sym} 20 6450 0 1 {lab=VSS}
T {W 1u: 14 latch gates and the wider pull-up, short hold} -80 6495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6450 0 0 {name=MN_LATG_PCHB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.1655p ps=1.28u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 6420 0 1 {lab=LATG}
C {lab_pin.sym} 380 6450 0 0 {lab=PCHB}
C {lab_pin.sym} 420 6480 0 1 {lab=VSS}
C {lab_pin.sym} 420 6450 0 1 {lab=VSS}
T {W 0.3u: only holds the node} 320 6495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6000 0 0 {name=MP_LATGB w=3.6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224p ad=0.684p ps=8.56u pd=4.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 5970 0 1 {lab=VDDP}
C {lab_pin.sym} 780 6000 0 0 {lab=LATG}
C {lab_pin.sym} 820 6030 0 1 {lab=LATGB}
C {lab_pin.sym} 820 6000 0 1 {lab=VDD}
T {W 3.6u: 14 latch gates of 0.9u, short hold} 720 6045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6300 0 0 {name=MN_LATGB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.38p ps=2.68u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 6270 0 1 {lab=LATGB}
C {lab_pin.sym} 780 6300 0 0 {lab=LATG}
C {lab_pin.sym} 820 6330 0 1 {lab=VSS}
C {lab_pin.sym} 820 6300 0 1 {lab=VSS}
T {W 1u: opens the latches soon after a wake} 720 6345 0 0 0.2 0.2 {}
