v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable, beats the 0.15/0.4 pull-up} 140 -60 0 0 0.2 0.2 {}
T {enable, beats the 0.15/0.4 pull-up} 180 -60 0 0 0.2 0.2 {}
T {data, wider than enable: low stack drop} 140 40 0 0 0.2 0.2 {}
T {data, wider than enable: low stack drop} 180 40 0 0 0.2 0.2 {}
T {D inverter, drives one gate} 640 -160 0 0 0.2 0.2 {}
T {D inverter, drives one gate} 640 -60 0 0 0.2 0.2 {}
T {The enable device sits next to the bitline, so the data device below it has already
settled its node to VSS when WEN rises. The D inverter's PMOS bulk is on VDD.} -140 300 0 0 0.25 0.25 {}
N 120 30 120 50 {lab=NBL}
N 120 50 120 70 {lab=NBL}
N 360 30 360 50 {lab=NBLB}
N 360 50 360 70 {lab=NBLB}
N 120 130 120 160 {lab=VSS}
N 360 130 360 160 {lab=VSS}
N 80 0 80 -40 {lab=WEN}
N 400 0 400 -40 {lab=WEN}
N 80 -40 400 -40 {lab=WEN}
N 620 -70 620 -30 {lab=DB}
N 580 -100 580 0 {lab=D}
N 620 -50 680 -50 {lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNBL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272p
ad=0.204p
ps=1.6u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNDB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.38p
ad=0.272p
ps=1.76u
pd=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 1 {name=MNBLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272p
ad=0.204p
ps=1.6u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 1 {name=MND
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.38p
ad=0.272p
ps=1.76u
pd=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPINV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.111p
ad=0.111p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNINV
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.1005p
ad=0.1005p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 360 -30 0 1 {name=l2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 240 -40 0 0 {name=l3 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l6 sig_type=std_logic lab=DB}
C {lab_pin.sym} 400 100 0 1 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 160 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -130 0 0 {name=l12 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -50 0 0 {name=l16 sig_type=std_logic lab=D}
C {lab_pin.sym} 680 -50 0 1 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} 120 50 0 1 {name=l18 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 360 50 0 0 {name=l19 sig_type=std_logic lab=NBLB}
C {iopin.sym} -140 -200 0 1 {name=p1 lab=BL}
C {iopin.sym} -140 -170 0 1 {name=p2 lab=BLB}
C {ipin.sym} -140 -140 0 0 {name=p3 lab=WEN}
C {ipin.sym} -140 -110 0 0 {name=p4 lab=D}
C {iopin.sym} -140 -80 0 1 {name=p5 lab=VDDP}
C {iopin.sym} -140 -50 0 1 {name=p6 lab=VDD}
C {iopin.sym} -140 -20 0 1 {name=p7 lab=VSS}
