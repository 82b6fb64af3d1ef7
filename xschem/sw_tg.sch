v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
sw_tg.sch    CMOS transmission gate switch
----------------------------------------------------------------------------} -300 -380 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=g}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=gb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1
l=0.13u
w=20u
ng=4
m=1
ad=3.8p
as=5.3p
pd=21.52u
ps=32.12u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20u/0.13u, 4 fingers. With MP1 at most 2.4 kohm at ss_cold, 29 ns on 12 pF} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1
l=0.13u
w=40u
ng=8
m=1
ad=7.6p
as=9.1p
pd=43.04u
ps=53.64u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {40u/0.13u, 8 fingers. Twice MN1 for the lower hole mobility} 60 80 0 0 0.2 0.2 {}
