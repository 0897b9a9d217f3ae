v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0 V to 90% of VDDP in 1 ns at ss_cold} 140 -160 0 0 0.2 0.2 {}
T {0 V to 90% of VDDP in 1 ns at ss_cold} 180 -160 0 0 0.2 0.2 {}
T {equalizer, half the precharge W} 280 80 0 0 0.2 0.2 {}
T {PMOS bulks sit on VDD so that no drain junction forward-biases when VDDP collapses in power-down.} -140 240 0 0 0.25 0.25 {}
N 120 -160 120 -130 {lab=VDDP}
N 360 -160 360 -130 {lab=VDDP}
N 120 -70 120 60 {lab=BL}
N 360 -70 360 60 {lab=BLB}
N 80 -100 80 -40 {lab=PCHB}
N 40 -40 80 -40 {lab=PCHB}
N 400 -100 400 -40 {lab=PCHB}
N 400 -40 440 -40 {lab=PCHB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPBL
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.082p
ad=0.142p
ps=0.81u
pd=1.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 1 {name=MPBLB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.082p
ad=0.142p
ps=0.81u
pd=1.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MPEQ
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.155p
ad=0.155p
ps=1.85u
pd=1.85u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -160 0 0 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 360 -160 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 120 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 140 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 110 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 260 170 0 1 {name=l12 sig_type=std_logic lab=BL}
C {lab_pin.sym} 120 60 0 0 {name=l6 sig_type=std_logic lab=BL}
C {lab_pin.sym} 360 60 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 40 -40 0 0 {name=l8 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 440 -40 0 1 {name=l9 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=PCHB}
C {iopin.sym} -140 -200 0 1 {name=p1 lab=BL}
C {iopin.sym} -140 -170 0 1 {name=p2 lab=BLB}
C {ipin.sym} -140 -140 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -140 -110 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -140 -80 0 1 {name=p5 lab=VDD}
