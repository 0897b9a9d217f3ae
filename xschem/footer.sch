v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {lab=RET}
C {ipin.sym} -400 -350 0 0 {lab=PDC}
C {iopin.sym} -300 -300 0 0 {lab=VSSA}
C {iopin.sym} -300 -250 0 0 {lab=VDD}
C {iopin.sym} -300 -200 0 0 {lab=VSS}
T {footer gate: NAND2 on VDD, low only in power-down with RET high} -20 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP_PDC w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.09025p ps=1.68u pd=0.91u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {lab=PDC}
C {lab_pin.sym} 20 -170 0 1 {lab=footer_on}
C {lab_pin.sym} 20 -200 0 1 {lab=VDD}
T {W 0.5u L 0.3u: VSSA below 10 mV 0.8 ns after PDC falls at ss_cold, 0.5 nA off at ff_hot} -80 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP_RET w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1005p ad=0.09025p ps=1.34u pd=0.91u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {lab=RET}
C {lab_pin.sym} 320 -170 0 1 {lab=footer_on}
C {lab_pin.sym} 320 -200 0 1 {lab=VDD}
T {L 0.5u: off in retention, and carries the footer's gate current in plain power-down} 220 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN_PDC w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.03712p ad=0.1005p ps=0.645u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {lab=footer_on}
C {lab_pin.sym} 580 100 0 0 {lab=PDC}
C {lab_pin.sym} 620 130 0 1 {lab=stack}
C {lab_pin.sym} 620 100 0 1 {lab=VSS}
T {L 0.5u: slow fall, word lines off first} 520 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN_RET w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.05625p ad=0.03712p ps=0.71u pd=0.645u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 1 {lab=stack}
C {lab_pin.sym} 580 300 0 0 {lab=RET}
C {lab_pin.sym} 620 330 0 1 {lab=VSS}
C {lab_pin.sym} 620 300 0 1 {lab=VSS}
T {L 0.13u: off in plain power-down, 0.53 nA at ff_hot where L 0.5u leaks 5.5 nA} 520 355 0 0 0.2 0.2 {}
T {footer and clamp} 880 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MN_FOOTER w=24u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=4.56p ps=58.88u pd=30.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {lab=VSSA}
C {lab_pin.sym} 880 -200 0 0 {lab=footer_on}
C {lab_pin.sym} 920 -170 0 1 {lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {lab=VSS}
T {W 24u in 16 fingers: VSSA up 13.7 mV in a read at ff_hot, 8.2 nA gate tunnelling when on} 820 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN_CLAMP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.05625p ad=0.102p ps=0.71u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {lab=VSSA}
C {lab_pin.sym} 1180 -200 0 0 {lab=VSSA}
C {lab_pin.sym} 1220 -170 0 1 {lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {lab=VSS}
T {W 0.3u L 0.13u: VSSA 0.22 V and 49 nA for the array at ff_hot} 1120 -145 0 0 0.2 0.2 {}
T {The clamp is narrow rather than long, because the lv NMOS conducts more at longer L (VSSA 0.18 V
at L 0.18u against 0.22 V at 0.13u, ff_hot). It conducts more at 0.15u wide as well. A 0.2u clamp would
save 0.3 nA at ff_hot but raises VSSA by 10 mV at the cold corners, where the hold margin is least.} 820 -60 0 0 0.2 0.2 {}
