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
N 20 -30 20 -50 {lab=ncore}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=ncore}
N 20 30 20 50 {lab=nmid}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=nmid}
N -20 0 -50 0 {lab=ncore}
C {lab_pin.sym} -50 0 0 1 {name=l3 sig_type=std_logic lab=ncore}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8u/2u ng=4, unit of the beta multiplier, weak inversion} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=2u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.08p
as=6.68p
pd=38.08u
ps=42.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 -30 380 -50 {lab=vbp}
C {lab_pin.sym} 380 -50 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 380 30 380 50 {lab=gref}
C {lab_pin.sym} 380 50 0 0 {name=l6 sig_type=std_logic lab=gref}
N 340 0 310 0 {lab=ncore}
C {lab_pin.sym} 310 0 0 1 {name=l7 sig_type=std_logic lab=ncore}
N 380 0 410 0 {lab=vss}
C {lab_pin.sym} 410 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {32u/2u ng=16, K = 4} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M8
l=4u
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
N 740 -30 740 -50 {lab=nmid}
C {lab_pin.sym} 740 -50 0 0 {name=l9 sig_type=std_logic lab=nmid}
N 740 30 740 50 {lab=vss}
C {lab_pin.sym} 740 50 0 0 {name=l10 sig_type=std_logic lab=vss}
N 700 0 670 0 {lab=nmid}
C {lab_pin.sym} 670 0 0 1 {name=l11 sig_type=std_logic lab=nmid}
N 740 0 770 0 {lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2u/4u, diode under M1, its falling Vgs offsets the PTAT term} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R1
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1080 -30 1080 -50 {lab=gref}
C {lab_pin.sym} 1080 -50 0 0 {name=l13 sig_type=std_logic lab=gref}
N 1080 30 1080 50 {lab=rs1}
C {lab_pin.sym} 1080 50 0 0 {name=l14 sig_type=std_logic lab=rs1}
T {rppd 0.5u/67.75u unit, 8 in series, 1.25 uA at tt} 1110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1440 -30 1440 -50 {lab=rs1}
C {lab_pin.sym} 1440 -50 0 0 {name=l15 sig_type=std_logic lab=rs1}
N 1440 30 1440 50 {lab=rs2}
C {lab_pin.sym} 1440 50 0 0 {name=l16 sig_type=std_logic lab=rs2}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1800 -30 1800 -50 {lab=rs2}
C {lab_pin.sym} 1800 -50 0 0 {name=l17 sig_type=std_logic lab=rs2}
N 1800 30 1800 50 {lab=rs3}
C {lab_pin.sym} 1800 50 0 0 {name=l18 sig_type=std_logic lab=rs3}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 230 0 210 {lab=rs3}
C {lab_pin.sym} 0 210 0 0 {name=l19 sig_type=std_logic lab=rs3}
N 0 290 0 310 {lab=rs4}
C {lab_pin.sym} 0 310 0 0 {name=l20 sig_type=std_logic lab=rs4}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=R5
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 360 230 360 210 {lab=rs4}
C {lab_pin.sym} 360 210 0 0 {name=l21 sig_type=std_logic lab=rs4}
N 360 290 360 310 {lab=rs5}
C {lab_pin.sym} 360 310 0 0 {name=l22 sig_type=std_logic lab=rs5}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R6
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 720 230 720 210 {lab=rs5}
C {lab_pin.sym} 720 210 0 0 {name=l23 sig_type=std_logic lab=rs5}
N 720 290 720 310 {lab=rs6}
C {lab_pin.sym} 720 310 0 0 {name=l24 sig_type=std_logic lab=rs6}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=R7
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1080 230 1080 210 {lab=rs6}
C {lab_pin.sym} 1080 210 0 0 {name=l25 sig_type=std_logic lab=rs6}
N 1080 290 1080 310 {lab=rs7}
C {lab_pin.sym} 1080 310 0 0 {name=l26 sig_type=std_logic lab=rs7}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=R8
w=0.5u
l=67.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1440 230 1440 210 {lab=rs7}
C {lab_pin.sym} 1440 210 0 0 {name=l27 sig_type=std_logic lab=rs7}
N 1440 290 1440 310 {lab=vss}
C {lab_pin.sym} 1440 310 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M3
l=4u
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
C {lab_pin.sym} 1820 210 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1820 290 1820 310 {lab=vbp}
C {lab_pin.sym} 1820 310 0 0 {name=l30 sig_type=std_logic lab=vbp}
N 1780 260 1750 260 {lab=vbp}
C {lab_pin.sym} 1750 260 0 1 {name=l31 sig_type=std_logic lab=vbp}
N 1820 260 1850 260 {lab=vdd}
C {lab_pin.sym} 1850 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {8u/4u ng=2, diode, same 4u finger and L as the OTA sources} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M4
l=4u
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
N 20 490 20 470 {lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 20 550 20 570 {lab=ncore}
C {lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=ncore}
N -20 520 -50 520 {lab=vbp}
C {lab_pin.sym} -50 520 0 1 {name=l35 sig_type=std_logic lab=vbp}
N 20 520 50 520 {lab=vdd}
C {lab_pin.sym} 50 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {8u/4u ng=2, 1.25 uA into M1} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=M5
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
N 380 490 380 470 {lab=vdd}
C {lab_pin.sym} 380 470 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 380 550 380 570 {lab=start}
C {lab_pin.sym} 380 570 0 0 {name=l38 sig_type=std_logic lab=start}
N 340 520 310 520 {lab=vss}
C {lab_pin.sym} 310 520 0 1 {name=l39 sig_type=std_logic lab=vss}
N 380 520 410 520 {lab=vdd}
C {lab_pin.sym} 410 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {0.5u/30u, weak pull-up, under 0.1 uA} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M6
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
N 740 490 740 470 {lab=start}
C {lab_pin.sym} 740 470 0 0 {name=l41 sig_type=std_logic lab=start}
N 740 550 740 570 {lab=vss}
C {lab_pin.sym} 740 570 0 0 {name=l42 sig_type=std_logic lab=vss}
N 700 520 670 520 {lab=ncore}
C {lab_pin.sym} 670 520 0 1 {name=l43 sig_type=std_logic lab=ncore}
N 740 520 770 520 {lab=vss}
C {lab_pin.sym} 770 520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2u/0.5u, holds start low once running} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M7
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
N 1100 490 1100 470 {lab=vbp}
C {lab_pin.sym} 1100 470 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 1100 550 1100 570 {lab=vss}
C {lab_pin.sym} 1100 570 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1060 520 1030 520 {lab=start}
C {lab_pin.sym} 1030 520 0 1 {name=l47 sig_type=std_logic lab=start}
N 1100 520 1130 520 {lab=vss}
C {lab_pin.sym} 1130 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1u/0.5u, pulls vbp down until the loop runs} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=M10
l=4u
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
N 1460 490 1460 470 {lab=vdd}
C {lab_pin.sym} 1460 470 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 1460 550 1460 570 {lab=vbn}
C {lab_pin.sym} 1460 570 0 0 {name=l50 sig_type=std_logic lab=vbn}
N 1420 520 1390 520 {lab=vbp}
C {lab_pin.sym} 1390 520 0 1 {name=l51 sig_type=std_logic lab=vbp}
N 1460 520 1490 520 {lab=vdd}
C {lab_pin.sym} 1490 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {8u/4u ng=2, 1.25 uA from M3} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M11
l=16u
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
N 1820 490 1820 470 {lab=nrep}
C {lab_pin.sym} 1820 470 0 0 {name=l53 sig_type=std_logic lab=nrep}
N 1820 550 1820 570 {lab=vss}
C {lab_pin.sym} 1820 570 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1780 520 1750 520 {lab=vbn}
C {lab_pin.sym} 1750 520 0 1 {name=l55 sig_type=std_logic lab=vbn}
N 1820 520 1850 520 {lab=vss}
C {lab_pin.sym} 1850 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {4u/16u ng=2, a third of the OTA sink} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M18
l=5u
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
N 20 750 20 730 {lab=vbn}
C {lab_pin.sym} 20 730 0 0 {name=l57 sig_type=std_logic lab=vbn}
N 20 810 20 830 {lab=nrep}
C {lab_pin.sym} 20 830 0 0 {name=l58 sig_type=std_logic lab=nrep}
N -20 780 -50 780 {lab=vbnc}
C {lab_pin.sym} -50 780 0 1 {name=l59 sig_type=std_logic lab=vbnc}
N 20 780 50 780 {lab=vss}
C {lab_pin.sym} 50 780 0 0 {name=l60 sig_type=std_logic lab=vss}
T {8u/5u ng=4, a third of the OTA cascode, so M11 sees the sink drain voltage} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=M12
l=4u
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
N 380 750 380 730 {lab=vdd}
C {lab_pin.sym} 380 730 0 0 {name=l61 sig_type=std_logic lab=vdd}
N 380 810 380 830 {lab=vbnc}
C {lab_pin.sym} 380 830 0 0 {name=l62 sig_type=std_logic lab=vbnc}
N 340 780 310 780 {lab=vbp}
C {lab_pin.sym} 310 780 0 1 {name=l63 sig_type=std_logic lab=vbp}
N 380 780 410 780 {lab=vdd}
C {lab_pin.sym} 410 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {8u/4u ng=2, 1.25 uA from M3} 420 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M13
l=16u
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
N 740 750 740 730 {lab=vbnc}
C {lab_pin.sym} 740 730 0 0 {name=l65 sig_type=std_logic lab=vbnc}
N 740 810 740 830 {lab=vss}
C {lab_pin.sym} 740 830 0 0 {name=l66 sig_type=std_logic lab=vss}
N 700 780 670 780 {lab=vbnc}
C {lab_pin.sym} 670 780 0 1 {name=l67 sig_type=std_logic lab=vbnc}
N 740 780 770 780 {lab=vss}
C {lab_pin.sym} 770 780 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1u/16u, long diode, leaves 0.25 V or more under the NMOS cascodes} 780 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M15
l=16u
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
N 1100 750 1100 730 {lab=vbpc}
C {lab_pin.sym} 1100 730 0 0 {name=l69 sig_type=std_logic lab=vbpc}
N 1100 810 1100 830 {lab=vss}
C {lab_pin.sym} 1100 830 0 0 {name=l70 sig_type=std_logic lab=vss}
N 1060 780 1030 780 {lab=vbn}
C {lab_pin.sym} 1030 780 0 1 {name=l71 sig_type=std_logic lab=vbn}
N 1100 780 1130 780 {lab=vss}
C {lab_pin.sym} 1130 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {4u/16u ng=2, 1.25 uA from the vbn copy} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=M16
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
N 1460 750 1460 730 {lab=pstack}
C {lab_pin.sym} 1460 730 0 0 {name=l73 sig_type=std_logic lab=pstack}
N 1460 810 1460 830 {lab=vbpc}
C {lab_pin.sym} 1460 830 0 0 {name=l74 sig_type=std_logic lab=vbpc}
N 1420 780 1390 780 {lab=vbpc}
C {lab_pin.sym} 1390 780 0 1 {name=l75 sig_type=std_logic lab=vbpc}
N 1460 780 1490 780 {lab=vdd}
C {lab_pin.sym} 1490 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {8u/1u ng=2, density of the PMOS cascodes} 1500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M17
l=2.5u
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
N 1820 750 1820 730 {lab=vdd}
C {lab_pin.sym} 1820 730 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 1820 810 1820 830 {lab=pstack}
C {lab_pin.sym} 1820 830 0 0 {name=l78 sig_type=std_logic lab=pstack}
N 1780 780 1750 780 {lab=vbpc}
C {lab_pin.sym} 1750 780 0 1 {name=l79 sig_type=std_logic lab=vbpc}
N 1820 780 1850 780 {lab=vdd}
C {lab_pin.sym} 1850 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1u/2.5u, triode, leaves 0.2 V over the PMOS sources} 1860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=R10
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 0 1010 0 990 {lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 0 1070 0 1090 {lab=vtop}
C {lab_pin.sym} 0 1090 0 0 {name=l82 sig_type=std_logic lab=vtop}
T {rhigh 0.5u/27.5u, 75 kohm unit, 4 uA, 37.5 kohm at vcmo} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 1040 0 0 {name=R11
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 360 1010 360 990 {lab=vtop}
C {lab_pin.sym} 360 990 0 0 {name=l83 sig_type=std_logic lab=vtop}
N 360 1070 360 1090 {lab=vcmo}
C {lab_pin.sym} 360 1090 0 0 {name=l84 sig_type=std_logic lab=vcmo}
T {rhigh, unit, vcmo = vdd/2} 390 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 1040 0 0 {name=R12
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 720 1010 720 990 {lab=vcmo}
C {lab_pin.sym} 720 990 0 0 {name=l85 sig_type=std_logic lab=vcmo}
N 720 1070 720 1090 {lab=vcmi}
C {lab_pin.sym} 720 1090 0 0 {name=l86 sig_type=std_logic lab=vcmi}
T {rhigh, unit} 750 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 1040 0 0 {name=R13
w=0.5u
l=27.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1080 1010 1080 990 {lab=vcmi}
C {lab_pin.sym} 1080 990 0 0 {name=l87 sig_type=std_logic lab=vcmi}
N 1080 1070 1080 1090 {lab=vss}
C {lab_pin.sym} 1080 1090 0 0 {name=l88 sig_type=std_logic lab=vss}
T {rhigh, unit, vcmi = vdd/4} 1110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1040 0 0 {name=C1
model=cap_cmim
w=150u
l=150u
m=1
spiceprefix=X}
N 1440 1010 1440 990 {lab=vcmo}
C {lab_pin.sym} 1440 990 0 0 {name=l89 sig_type=std_logic lab=vcmo}
N 1440 1070 1440 1090 {lab=vss}
C {lab_pin.sym} 1440 1090 0 0 {name=l90 sig_type=std_logic lab=vss}
T {33 pF MIM, holds vcmo against plate resets} 1470 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=C2
model=cap_cmim
w=150u
l=150u
m=1
spiceprefix=X}
N 1800 1010 1800 990 {lab=vcmi}
C {lab_pin.sym} 1800 990 0 0 {name=l91 sig_type=std_logic lab=vcmi}
N 1800 1070 1800 1090 {lab=vss}
C {lab_pin.sym} 1800 1090 0 0 {name=l92 sig_type=std_logic lab=vss}
T {33 pF MIM, holds vcmi against plate resets} 1830 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C3
model=cap_cmim
w=115u
l=115u
m=1
spiceprefix=X}
N 0 1270 0 1250 {lab=vbn}
C {lab_pin.sym} 0 1250 0 0 {name=l93 sig_type=std_logic lab=vbn}
N 0 1330 0 1350 {lab=vss}
C {lab_pin.sym} 0 1350 0 0 {name=l94 sig_type=std_logic lab=vss}
T {20 pF MIM, holds vbn against the CMFB refresh} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1300 0 0 {name=C4
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
N 360 1270 360 1250 {lab=vdd}
C {lab_pin.sym} 360 1250 0 0 {name=l95 sig_type=std_logic lab=vdd}
N 360 1330 360 1350 {lab=vbp}
C {lab_pin.sym} 360 1350 0 0 {name=l96 sig_type=std_logic lab=vbp}
T {2.4 pF, vbp follows vdd} 390 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=C5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 720 1270 720 1250 {lab=vdd}
C {lab_pin.sym} 720 1250 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 720 1330 720 1350 {lab=vbpc}
C {lab_pin.sym} 720 1350 0 0 {name=l98 sig_type=std_logic lab=vbpc}
T {1.3 pF, vbpc follows vdd} 750 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=C6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 1080 1270 1080 1250 {lab=vbnc}
C {lab_pin.sym} 1080 1250 0 0 {name=l99 sig_type=std_logic lab=vbnc}
N 1080 1330 1080 1350 {lab=vss}
C {lab_pin.sym} 1080 1350 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1.3 pF, holds vbnc} 1110 1240 0 0 0.2 0.2 {}
