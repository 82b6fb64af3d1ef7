v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen.sch    Beta multiplier bias and references
------------------------------------------------------------} -400 -400 0 0 0.5 0.5 {}
C {opin.sym} -300 -300 0 0 {name=p1 lab=vbp}
C {opin.sym} -300 -260 0 0 {name=p2 lab=vbpc}
C {opin.sym} -300 -220 0 0 {name=p3 lab=vbnc}
C {opin.sym} -300 -180 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -140 0 0 {name=p5 lab=vcmo}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 -30 20 -50 {lab=ncore}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=ncore}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=vss}
N -20 0 -50 0 {lab=ncore}
C {lab_pin.sym} -50 0 0 1 {name=l3 sig_type=std_logic lab=ncore}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2u/2u, unit of the beta multiplier} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52p
as=2.12p
pd=9.52u
ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 -30 380 -50 {lab=vbp}
C {lab_pin.sym} 380 -50 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 380 30 380 50 {lab=rsrc}
C {lab_pin.sym} 380 50 0 0 {name=l6 sig_type=std_logic lab=rsrc}
N 340 0 310 0 {lab=ncore}
C {lab_pin.sym} 310 0 0 1 {name=l7 sig_type=std_logic lab=ncore}
N 380 0 410 0 {lab=vss}
C {lab_pin.sym} 410 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {8u/2u ng=4, K = 4} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1
w=0.5u
l=108.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 720 -30 720 -50 {lab=rsrc}
C {lab_pin.sym} 720 -50 0 0 {name=l9 sig_type=std_logic lab=rsrc}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l10 sig_type=std_logic lab=vss}
T {rppd 0.5u/108.8u, 1.25 uA at tt} 750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1100 -30 1100 -50 {lab=vdd}
C {lab_pin.sym} 1100 -50 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 1100 30 1100 50 {lab=vbp}
C {lab_pin.sym} 1100 50 0 0 {name=l12 sig_type=std_logic lab=vbp}
N 1060 0 1030 0 {lab=vbp}
C {lab_pin.sym} 1030 0 0 1 {name=l13 sig_type=std_logic lab=vbp}
N 1100 0 1130 0 {lab=vdd}
C {lab_pin.sym} 1130 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {8u/2u ng=2, diode, same 4u finger as the OTA sources} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 -30 1460 -50 {lab=vdd}
C {lab_pin.sym} 1460 -50 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1460 30 1460 50 {lab=ncore}
C {lab_pin.sym} 1460 50 0 0 {name=l16 sig_type=std_logic lab=ncore}
N 1420 0 1390 0 {lab=vbp}
C {lab_pin.sym} 1390 0 0 1 {name=l17 sig_type=std_logic lab=vbp}
N 1460 0 1490 0 {lab=vdd}
C {lab_pin.sym} 1490 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {8u/2u ng=2, matched to M3} 1500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5
l=30u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1820 30 1820 50 {lab=start}
C {lab_pin.sym} 1820 50 0 0 {name=l20 sig_type=std_logic lab=start}
N 1780 0 1750 0 {lab=vss}
C {lab_pin.sym} 1750 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1820 0 1850 0 {lab=vdd}
C {lab_pin.sym} 1850 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {0.5u/30u, weak pull-up, under 0.1 uA} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 230 20 210 {lab=start}
C {lab_pin.sym} 20 210 0 0 {name=l23 sig_type=std_logic lab=start}
N 20 290 20 310 {lab=vss}
C {lab_pin.sym} 20 310 0 0 {name=l24 sig_type=std_logic lab=vss}
N -20 260 -50 260 {lab=ncore}
C {lab_pin.sym} -50 260 0 1 {name=l25 sig_type=std_logic lab=ncore}
N 20 260 50 260 {lab=vss}
C {lab_pin.sym} 50 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2u/0.5u, holds start low once running} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M7
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 230 380 210 {lab=vbp}
C {lab_pin.sym} 380 210 0 0 {name=l27 sig_type=std_logic lab=vbp}
N 380 290 380 310 {lab=ncore}
C {lab_pin.sym} 380 310 0 0 {name=l28 sig_type=std_logic lab=ncore}
N 340 260 310 260 {lab=start}
C {lab_pin.sym} 310 260 0 1 {name=l29 sig_type=std_logic lab=start}
N 380 260 410 260 {lab=vss}
C {lab_pin.sym} 410 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1u/0.5u, kicks the core out of zero current} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M10
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 230 740 210 {lab=vdd}
C {lab_pin.sym} 740 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 740 290 740 310 {lab=vbn}
C {lab_pin.sym} 740 310 0 0 {name=l32 sig_type=std_logic lab=vbn}
N 700 260 670 260 {lab=vbp}
C {lab_pin.sym} 670 260 0 1 {name=l33 sig_type=std_logic lab=vbp}
N 740 260 770 260 {lab=vdd}
C {lab_pin.sym} 770 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {8u/2u ng=2, 1.25 uA from M3} 780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M11
l=8u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.76p
as=1.36p
pd=4.76u
ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1100 230 1100 210 {lab=nrep}
C {lab_pin.sym} 1100 210 0 0 {name=l35 sig_type=std_logic lab=nrep}
N 1100 290 1100 310 {lab=vss}
C {lab_pin.sym} 1100 310 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1060 260 1030 260 {lab=vbn}
C {lab_pin.sym} 1030 260 0 1 {name=l37 sig_type=std_logic lab=vbn}
N 1100 260 1130 260 {lab=vss}
C {lab_pin.sym} 1130 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {4u/8u ng=2, current density of the OTA sinks} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M18
l=3u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44p
as=1.44p
pd=9.44u
ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 230 1460 210 {lab=vbn}
C {lab_pin.sym} 1460 210 0 0 {name=l39 sig_type=std_logic lab=vbn}
N 1460 290 1460 310 {lab=nrep}
C {lab_pin.sym} 1460 310 0 0 {name=l40 sig_type=std_logic lab=nrep}
N 1420 260 1390 260 {lab=vbnc}
C {lab_pin.sym} 1390 260 0 1 {name=l41 sig_type=std_logic lab=vbnc}
N 1460 260 1490 260 {lab=vss}
C {lab_pin.sym} 1490 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {6u/3u ng=3, copies the cascode so M11 sees the sink drain voltage} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M12
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1820 230 1820 210 {lab=vdd}
C {lab_pin.sym} 1820 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 1820 290 1820 310 {lab=vbnc}
C {lab_pin.sym} 1820 310 0 0 {name=l44 sig_type=std_logic lab=vbnc}
N 1780 260 1750 260 {lab=vbp}
C {lab_pin.sym} 1750 260 0 1 {name=l45 sig_type=std_logic lab=vbp}
N 1820 260 1850 260 {lab=vdd}
C {lab_pin.sym} 1850 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {8u/2u ng=2, 1.25 uA from M3} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 490 20 470 {lab=vbnc}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=vbnc}
N 20 550 20 570 {lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l48 sig_type=std_logic lab=vss}
N -20 520 -50 520 {lab=vbnc}
C {lab_pin.sym} -50 520 0 1 {name=l49 sig_type=std_logic lab=vbnc}
N 20 520 50 520 {lab=vss}
C {lab_pin.sym} 50 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1u/10u, long diode, leaves 0.2 V under the NMOS cascodes at tt} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M15
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 490 380 470 {lab=vbpc}
C {lab_pin.sym} 380 470 0 0 {name=l51 sig_type=std_logic lab=vbpc}
N 380 550 380 570 {lab=vss}
C {lab_pin.sym} 380 570 0 0 {name=l52 sig_type=std_logic lab=vss}
N 340 520 310 520 {lab=ncore}
C {lab_pin.sym} 310 520 0 1 {name=l53 sig_type=std_logic lab=ncore}
N 380 520 410 520 {lab=vss}
C {lab_pin.sym} 410 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2u/2u, 1.25 uA from M1} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M16
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52p
as=2.72p
pd=8.76u
ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 490 740 470 {lab=pstack}
C {lab_pin.sym} 740 470 0 0 {name=l55 sig_type=std_logic lab=pstack}
N 740 550 740 570 {lab=vbpc}
C {lab_pin.sym} 740 570 0 0 {name=l56 sig_type=std_logic lab=vbpc}
N 700 520 670 520 {lab=vbpc}
C {lab_pin.sym} 670 520 0 1 {name=l57 sig_type=std_logic lab=vbpc}
N 740 520 770 520 {lab=vdd}
C {lab_pin.sym} 770 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {8u/1u ng=2, density of the PMOS cascodes} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=M17
l=1.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1100 490 1100 470 {lab=vdd}
C {lab_pin.sym} 1100 470 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 1100 550 1100 570 {lab=pstack}
C {lab_pin.sym} 1100 570 0 0 {name=l60 sig_type=std_logic lab=pstack}
N 1060 520 1030 520 {lab=vbpc}
C {lab_pin.sym} 1030 520 0 1 {name=l61 sig_type=std_logic lab=vbpc}
N 1100 520 1130 520 {lab=vdd}
C {lab_pin.sym} 1130 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {1u/1.5u, triode, leaves 0.16 V over the PMOS sources at tt} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 520 0 0 {name=R2
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1440 490 1440 470 {lab=vdd}
C {lab_pin.sym} 1440 470 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 1440 550 1440 570 {lab=vtop}
C {lab_pin.sym} 1440 570 0 0 {name=l64 sig_type=std_logic lab=vtop}
T {rhigh 0.5u/27.5u, 75 kohm unit, 4 uA, 75 kohm at vcmo} 1470 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 520 0 0 {name=R3
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1800 490 1800 470 {lab=vtop}
C {lab_pin.sym} 1800 470 0 0 {name=l65 sig_type=std_logic lab=vtop}
N 1800 550 1800 570 {lab=vcmo}
C {lab_pin.sym} 1800 570 0 0 {name=l66 sig_type=std_logic lab=vcmo}
T {rhigh, unit, vcmo = vdd/2} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R4
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 750 0 730 {lab=vcmo}
C {lab_pin.sym} 0 730 0 0 {name=l67 sig_type=std_logic lab=vcmo}
N 0 810 0 830 {lab=vcmi}
C {lab_pin.sym} 0 830 0 0 {name=l68 sig_type=std_logic lab=vcmi}
T {rhigh, unit} 30 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 780 0 0 {name=R5
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 360 750 360 730 {lab=vcmi}
C {lab_pin.sym} 360 730 0 0 {name=l69 sig_type=std_logic lab=vcmi}
N 360 810 360 830 {lab=vss}
C {lab_pin.sym} 360 830 0 0 {name=l70 sig_type=std_logic lab=vss}
T {rhigh, unit, vcmi = vdd/4} 390 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 780 0 0 {name=C1
model=cap_cmim
w=150u
l=150u
m=1
spiceprefix=X}
N 720 750 720 730 {lab=vcmo}
C {lab_pin.sym} 720 730 0 0 {name=l71 sig_type=std_logic lab=vcmo}
N 720 810 720 830 {lab=vss}
C {lab_pin.sym} 720 830 0 0 {name=l72 sig_type=std_logic lab=vss}
T {33 pF MIM, holds vcmo against plate resets} 750 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 780 0 0 {name=C2
model=cap_cmim
w=150u
l=150u
m=1
spiceprefix=X}
N 1080 750 1080 730 {lab=vcmi}
C {lab_pin.sym} 1080 730 0 0 {name=l73 sig_type=std_logic lab=vcmi}
N 1080 810 1080 830 {lab=vss}
C {lab_pin.sym} 1080 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {33 pF MIM, holds vcmi against plate resets} 1110 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=C3
model=cap_cmim
w=115u
l=115u
m=1
spiceprefix=X}
N 1440 750 1440 730 {lab=vbn}
C {lab_pin.sym} 1440 730 0 0 {name=l75 sig_type=std_logic lab=vbn}
N 1440 810 1440 830 {lab=vss}
C {lab_pin.sym} 1440 830 0 0 {name=l76 sig_type=std_logic lab=vss}
T {20 pF MIM, holds vbn against the CMFB refresh} 1470 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=C4
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
N 1800 750 1800 730 {lab=vdd}
C {lab_pin.sym} 1800 730 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 1800 810 1800 830 {lab=vbp}
C {lab_pin.sym} 1800 830 0 0 {name=l78 sig_type=std_logic lab=vbp}
T {2.4 pF, vbp follows vdd} 1830 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 0 1010 0 990 {lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l79 sig_type=std_logic lab=vdd}
N 0 1070 0 1090 {lab=vbpc}
C {lab_pin.sym} 0 1090 0 0 {name=l80 sig_type=std_logic lab=vbpc}
T {1.3 pF, vbpc follows vdd} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=C6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 360 1010 360 990 {lab=vbnc}
C {lab_pin.sym} 360 990 0 0 {name=l81 sig_type=std_logic lab=vbnc}
N 360 1070 360 1090 {lab=vss}
C {lab_pin.sym} 360 1090 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.3 pF, holds vbnc} 390 980 0 0 0.2 0.2 {}
