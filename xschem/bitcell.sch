v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, long L: leakage first, weak against the write driver} 140 -160 0 0 0.2 0.2 {}
T {pull-up, long L: leakage first, weak against the write driver} 180 -160 0 0 0.2 0.2 {}
T {pull-down, twice the access W for read margin} 140 -60 0 0 0.2 0.2 {}
T {pull-down, twice the access W for read margin} 180 -60 0 0 0.2 0.2 {}
T {access, L 0.18 um: read margin over leakage} -160 90 0 0 0.2 0.2 {}
T {access, L 0.18 um: read margin over leakage} 480 90 0 0 0.2 0.2 {}
T {Pull-up L of 0.4 um and access L of 0.18 um come from leakage and margin sweeps at ff_hot.
Q is the BL side, so Q = 1 keeps BL high on a read.} -140 320 0 0 0.25 0.25 {}
N 120 -70 120 -50 {lab=Q}
N 120 -50 120 -30 {lab=Q}
N 120 -50 160 -50 {lab=Q}
N 360 -70 360 -50 {lab=QB}
N 360 -50 360 -30 {lab=QB}
N 320 -50 360 -50 {lab=QB}
N 80 -100 80 -50 {lab=QB}
N 80 -50 80 0 {lab=QB}
N 40 -50 80 -50 {lab=QB}
N 400 -100 400 -50 {lab=Q}
N 400 -50 400 0 {lab=Q}
N 400 -50 440 -50 {lab=Q}
N 120 -130 120 -160 {lab=VDDA}
N 360 -130 360 -160 {lab=VDDA}
N 120 30 120 60 {lab=VSSA}
N 360 30 360 60 {lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPL
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0585p
ad=0.1005p
ps=0.78u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.153p
ad=0.07425p
ps=1.32u
pd=0.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 1 {name=MPR
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0585p
ad=0.1005p
ps=0.78u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 1 {name=MNR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.153p
ad=0.07425p
ps=1.32u
pd=0.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 150 0 1 {name=MAL
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.07425p
ad=0.0555p
ps=0.92u
pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 150 0 0 {name=MAR
l=0.18u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.07425p
ad=0.0555p
ps=0.92u
pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -160 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 360 -160 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 -100 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 360 -100 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 60 0 0 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 360 60 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 60 150 0 1 {name=l10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 150 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 460 120 0 1 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 420 150 0 0 {name=l14 sig_type=std_logic lab=WL}
C {lab_pin.sym} 460 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 180 0 1 {name=l16 sig_type=std_logic lab=QB}
C {lab_pin.sym} 160 -50 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 -50 0 0 {name=l24 sig_type=std_logic lab=QB}
C {lab_pin.sym} 40 -50 0 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 -50 0 1 {name=l26 sig_type=std_logic lab=Q}
C {iopin.sym} -140 -200 0 1 {name=p1 lab=BL}
C {iopin.sym} -140 -170 0 1 {name=p2 lab=BLB}
C {ipin.sym} -140 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -140 -110 0 1 {name=p4 lab=VDDA}
C {iopin.sym} -140 -80 0 1 {name=p6 lab=VSSA}
C {iopin.sym} -140 -50 0 1 {name=p5 lab=VSS}
