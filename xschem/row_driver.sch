v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {lab=PA}
C {ipin.sym} -400 -350 0 0 {lab=PB}
C {ipin.sym} -400 -300 0 0 {lab=CLKE}
C {ipin.sym} -400 -250 0 0 {lab=PDC}
C {opin.sym} -300 -200 0 0 {lab=WL}
C {iopin.sym} -300 -150 0 0 {lab=VDDP}
C {iopin.sym} -300 -100 0 0 {lab=VDD}
C {iopin.sym} -300 -50 0 0 {lab=VSS}
T {nand3 pull-ups} -20 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP_PA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.07925p ad=0.0555p ps=0.84u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {lab=PA}
C {lab_pin.sym} 20 -170 0 1 {lab=wlb}
C {lab_pin.sym} 20 -200 0 1 {lab=VDD}
T {minimum: predecode settles early} -80 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP_PB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.19025p ad=0.0555p ps=1.44u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 280 -200 0 0 {lab=PB}
C {lab_pin.sym} 320 -170 0 1 {lab=wlb}
C {lab_pin.sym} 320 -200 0 1 {lab=VDD}
T {minimum: predecode settles early} 220 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP_CLKE w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.07925p ad=0.148p ps=0.84u pd=1.54u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 580 -200 0 0 {lab=CLKE}
C {lab_pin.sym} 620 -170 0 1 {lab=wlb}
C {lab_pin.sym} 620 -200 0 1 {lab=VDD}
T {W 0.4u: word line fall, sets the precharge race} 520 -145 0 0 0.2 0.2 {}
T {nand3 stack, CLKE at the output} 520 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN_CLKE w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.132p ad=0.222p ps=1.04u pd=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {lab=wlb}
C {lab_pin.sym} 580 100 0 0 {lab=CLKE}
C {lab_pin.sym} 620 130 0 1 {lab=stack_upper}
C {lab_pin.sym} 620 100 0 1 {lab=VSS}
T {W 0.6u: 3-high stack, WL 90% in 0.4 ns at ss_cold} 520 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN_PA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.132p ad=0.132p ps=1.04u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 1 {lab=stack_upper}
C {lab_pin.sym} 580 300 0 0 {lab=PA}
C {lab_pin.sym} 620 330 0 1 {lab=stack_lower}
C {lab_pin.sym} 620 300 0 1 {lab=VSS}
T {W 0.6u: matches the stack} 520 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN_PB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1285p ad=0.132p ps=1.04u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {lab=stack_lower}
C {lab_pin.sym} 580 500 0 0 {lab=PB}
C {lab_pin.sym} 620 530 0 1 {lab=VSS}
C {lab_pin.sym} 620 500 0 1 {lab=VSS}
T {W 0.6u: matches the stack} 520 555 0 0 0.2 0.2 {}
T {word line inverter} 820 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP_WL w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.19025p ad=0.37p ps=1.44u pd=2.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {lab=VDDP}
C {lab_pin.sym} 880 -200 0 0 {lab=wlb}
C {lab_pin.sym} 920 -170 0 1 {lab=WL}
C {lab_pin.sym} 920 -200 0 1 {lab=VDD}
T {W 1u: 8 cells and wire, 90% in 0.4 ns} 820 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN_WL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1285p ad=0.09775p ps=1.04u pd=0.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 70 0 1 {lab=WL}
C {lab_pin.sym} 880 100 0 0 {lab=wlb}
C {lab_pin.sym} 920 130 0 1 {lab=VSS}
C {lab_pin.sym} 920 100 0 1 {lab=VSS}
T {W 0.5u: word line fall, sets the precharge race} 820 155 0 0 0.2 0.2 {}
T {power-down clamp} 1120 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN_CLAMP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.09775p ps=1.34u pd=0.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 0 1 {lab=WL}
C {lab_pin.sym} 1180 100 0 0 {lab=PDC}
C {lab_pin.sym} 1220 130 0 1 {lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {lab=VSS}
T {minimum W x L: gate tunnelling counts in power-down} 1120 155 0 0 0.2 0.2 {}
T {Sized for leakage alone. CLKE is held low in power-down,
so the driver does not pull WL up against it.} 1120 200 0 0 0.2 0.2 {}
