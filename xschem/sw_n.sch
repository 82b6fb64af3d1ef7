v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
sw_n.sch    NMOS switch for summing nodes
----------------------------------------------------------------------------} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=g}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2u/0.13u, 1.4 kohm at vcmi 0.3 V, ss_cold. Kept small for little charge and leakage} 60 -20 0 0 0.2 0.2 {}
