v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=PD}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=CLK}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=VDDP}
C {opin.sym} -400 -300 0 0 {name=p4 lab=PDC}
C {opin.sym} -400 -260 0 0 {name=p5 lab=PDB}
C {iopin.sym} -500 -140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -100 0 0 {name=p7 lab=VSS}

T {clock inverter} -20 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.1005p ps=0.71u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {l 0.5u: off if CLK stops high} 60 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.07163p ad=0.12825p ps=0.955u pd=1.71u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {l 0.13u: least leakage} 60 -140 0 0 0.2 0.2 {}

T {power-down latch, open while CLK is low} 280 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.05625p ad=0.0315p ps=0.71u pd=0.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 320 -330 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=input_p}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {l 0.25u: off in power-down, on the wake path} 360 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0315p ad=0.08887p ps=0.51u pd=0.99u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 320 -130 0 0 {name=l14 lab=input_p}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=pd_n}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VDD}
T {w 0.3u: wake path} 360 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.02963p ad=0.07425p ps=0.545u pd=0.99u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=clk_b}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=pd_n}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=input_n}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {minimum} 360 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06938p ad=0.02963p ps=0.925u pd=0.545u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=PD}
C {lab_pin.sym} 320 270 0 0 {name=l22 lab=input_n}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
T {minimum} 360 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.11925p ps=0.74u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=pd_n}
C {lab_pin.sym} 620 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=pdi}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=VDD}
T {on in power-down, no leakage} 660 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.06938p ad=0.11925p ps=0.925u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=pd_n}
C {lab_pin.sym} 620 -130 0 0 {name=l30 lab=pdi}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=VSS}
T {l 0.13u: least leakage} 660 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP5 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.01575p ps=0.74u pd=0.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 -300 0 0 {name=l33 lab=pdi}
C {lab_pin.sym} 920 -330 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 920 -270 0 0 {name=l35 lab=keep_p}
C {lab_pin.sym} 920 -300 0 0 {name=l36 lab=VDD}
T {l 0.5u: keeper, off in power-down} 960 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.01575p ad=0.08887p ps=0.36u pd=0.99u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 -100 0 0 {name=l37 lab=clk_b}
C {lab_pin.sym} 920 -130 0 0 {name=l38 lab=keep_p}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=pd_n}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=VDD}
T {minimum keeper} 960 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.02025p ad=0.07425p ps=0.42u pd=0.99u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 100 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 920 70 0 0 {name=l42 lab=pd_n}
C {lab_pin.sym} 920 130 0 0 {name=l43 lab=keep_n}
C {lab_pin.sym} 920 100 0 0 {name=l44 lab=VSS}
T {minimum keeper} 960 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.07163p ad=0.02025p ps=0.955u pd=0.42u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=pdi}
C {lab_pin.sym} 920 270 0 0 {name=l46 lab=keep_n}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=VSS}
T {minimum keeper} 960 260 0 0 0.2 0.2 {}

T {PDB and PDC buffers} 1180 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP7 w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0915p ad=0.216p ps=0.98u pd=2.07u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 lab=pdi}
C {lab_pin.sym} 1220 -330 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 -270 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=VDD}
T {w 0.6u l 0.25u: wake path speed against 0.5 nA off leakage} 1260 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0585p ad=0.11925p ps=0.74u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 -100 0 0 {name=l53 lab=pdi}
C {lab_pin.sym} 1220 -130 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 1220 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l56 lab=VSS}
T {minimum, power-down entry only} 1260 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0915p ad=0.1485p ps=0.98u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 -300 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 1520 -330 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1520 -270 0 0 {name=l59 lab=PDC}
C {lab_pin.sym} 1520 -300 0 0 {name=l60 lab=VDD}
T {on in power-down, no leakage} 1560 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0585p ad=0.1485p ps=0.74u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 -100 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 1520 -130 0 0 {name=l62 lab=PDC}
C {lab_pin.sym} 1520 -70 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l64 lab=VSS}
T {w 0.3u: PDC release in 0.8 ns at ss_cold, same leakage as 0.15u} 1560 -140 0 0 0.2 0.2 {}

T {header gate driver} 1780 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP9 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1005p ad=0.11925p ps=1.34u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 -300 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} 1820 -330 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1820 -270 0 0 {name=l69 lab=header_gate}
C {lab_pin.sym} 1820 -300 0 0 {name=l70 lab=VDD}
T {on in power-down, no leakage} 1860 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MN9 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.01575p ad=0.11925p ps=0.36u pd=1.59u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 -100 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 1820 -130 0 0 {name=l72 lab=header_gate}
C {lab_pin.sym} 1820 -70 0 0 {name=l73 lab=gate_n}
C {lab_pin.sym} 1820 -100 0 0 {name=l74 lab=VSS}
T {stack of two: inrush 1.8 mA at ff_hot} 1860 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN10 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.01575p ps=1.34u pd=0.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 100 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 1820 70 0 0 {name=l76 lab=gate_n}
C {lab_pin.sym} 1820 130 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l78 lab=VSS}
T {stack of two: inrush 1.8 mA at ff_hot} 1860 60 0 0 0.2 0.2 {}

T {header} 2080 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP10 w=9u l=0.14u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=2.0475p ad=1.71p ps=14.89u pd=12.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 -300 0 0 {name=l79 lab=header_gate}
C {lab_pin.sym} 2120 -330 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 2120 -270 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 2120 -300 0 0 {name=l82 lab=VDD}
T {w 9u l 0.14u: 20 nA off at ff_hot against 29 nA at 0.13u, 9% less drive at ss_cold} 2160 -340 0 0 0.2 0.2 {}

T {VDDP decap, 0.89 pF} -20 500 0 0 0.3 0.3 {}
T {three MIM plates of 14 x 14 um over the periphery, in place of 1.4 pF of NMOS gates, whose drain and source on one node stalled ngspice. 1.47 pF took VDDP back to 90% in 3.6 ns at ss_cold; 0.89 pF takes 2.8 ns for 65 mV of droop} -20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CD1
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=ld1 lab=VDDP}
C {lab_pin.sym} 0 730 0 0 {name=ld2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CD2
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=ld3 lab=VDDP}
C {lab_pin.sym} 300 730 0 0 {name=ld4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CD3
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=ld5 lab=VDDP}
C {lab_pin.sym} 600 730 0 0 {name=ld6 lab=VSS}
