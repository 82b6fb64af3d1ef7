v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmfb_sc.sch    Switched-capacitor common-mode feedback
------------------------------------------------------------} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=outn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vcmo}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=vbias}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=p1}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=p1b}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=p2}
C {ipin.sym} -300 20 0 0 {name=p9 lab=p2b}
C {iopin.sym} -300 60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 0 -30 0 -50 {lab=outp}
C {lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=outp}
N 0 30 0 50 {lab=cmfb}
C {lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=cmfb}
T {0.6 pF, sense, well under the smallest load} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 360 -30 360 -50 {lab=outn}
C {lab_pin.sym} 360 -50 0 0 {name=l3 sig_type=std_logic lab=outn}
N 360 30 360 50 {lab=cmfb}
C {lab_pin.sym} 360 50 0 0 {name=l4 sig_type=std_logic lab=cmfb}
T {0.6 pF, matched to C1} 390 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
N 720 -30 720 -50 {lab=tap1}
C {lab_pin.sym} 720 -50 0 0 {name=l5 sig_type=std_logic lab=tap1}
N 720 30 720 50 {lab=bot1}
C {lab_pin.sym} 720 50 0 0 {name=l6 sig_type=std_logic lab=bot1}
T {0.4 pF, refresh, two thirds of C1 so start-up settles in three periods} 750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C4
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
N 1080 -30 1080 -50 {lab=tan1}
C {lab_pin.sym} 1080 -50 0 0 {name=l7 sig_type=std_logic lab=tan1}
N 1080 30 1080 50 {lab=bot1}
C {lab_pin.sym} 1080 50 0 0 {name=l8 sig_type=std_logic lab=bot1}
T {0.4 pF, matched to C3} 1110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C5
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
N 1440 -30 1440 -50 {lab=tap2}
C {lab_pin.sym} 1440 -50 0 0 {name=l9 sig_type=std_logic lab=tap2}
N 1440 30 1440 50 {lab=bot2}
C {lab_pin.sym} 1440 50 0 0 {name=l10 sig_type=std_logic lab=bot2}
T {0.4 pF, refresh in the other phase} 1470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C6
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X}
N 1800 -30 1800 -50 {lab=tan2}
C {lab_pin.sym} 1800 -50 0 0 {name=l11 sig_type=std_logic lab=tan2}
N 1800 30 1800 50 {lab=bot2}
C {lab_pin.sym} 1800 50 0 0 {name=l12 sig_type=std_logic lab=bot2}
T {0.4 pF, matched to C5} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=S1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 230 20 210 {lab=tap1}
C {lab_pin.sym} 20 210 0 0 {name=l13 sig_type=std_logic lab=tap1}
N 20 290 20 310 {lab=vcmo}
C {lab_pin.sym} 20 310 0 0 {name=l14 sig_type=std_logic lab=vcmo}
N -20 260 -50 260 {lab=p1}
C {lab_pin.sym} -50 260 0 1 {name=l15 sig_type=std_logic lab=p1}
N 20 260 50 260 {lab=vss}
C {lab_pin.sym} 50 260 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.5u/0.13u, tens of kohm, refresh settles in ns} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=S1P
l=0.13u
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
N 380 230 380 210 {lab=vcmo}
C {lab_pin.sym} 380 210 0 0 {name=l17 sig_type=std_logic lab=vcmo}
N 380 290 380 310 {lab=tap1}
C {lab_pin.sym} 380 310 0 0 {name=l18 sig_type=std_logic lab=tap1}
N 340 260 310 260 {lab=p1b}
C {lab_pin.sym} 310 260 0 1 {name=l19 sig_type=std_logic lab=p1b}
N 380 260 410 260 {lab=vdd}
C {lab_pin.sym} 410 260 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S1N} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=S2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 230 740 210 {lab=tan1}
C {lab_pin.sym} 740 210 0 0 {name=l21 sig_type=std_logic lab=tan1}
N 740 290 740 310 {lab=vcmo}
C {lab_pin.sym} 740 310 0 0 {name=l22 sig_type=std_logic lab=vcmo}
N 700 260 670 260 {lab=p1}
C {lab_pin.sym} 670 260 0 1 {name=l23 sig_type=std_logic lab=p1}
N 740 260 770 260 {lab=vss}
C {lab_pin.sym} 770 260 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=S2P
l=0.13u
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
N 1100 230 1100 210 {lab=vcmo}
C {lab_pin.sym} 1100 210 0 0 {name=l25 sig_type=std_logic lab=vcmo}
N 1100 290 1100 310 {lab=tan1}
C {lab_pin.sym} 1100 310 0 0 {name=l26 sig_type=std_logic lab=tan1}
N 1060 260 1030 260 {lab=p1b}
C {lab_pin.sym} 1030 260 0 1 {name=l27 sig_type=std_logic lab=p1b}
N 1100 260 1130 260 {lab=vdd}
C {lab_pin.sym} 1130 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S2N} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=S3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 230 1460 210 {lab=bot1}
C {lab_pin.sym} 1460 210 0 0 {name=l29 sig_type=std_logic lab=bot1}
N 1460 290 1460 310 {lab=vbias}
C {lab_pin.sym} 1460 310 0 0 {name=l30 sig_type=std_logic lab=vbias}
N 1420 260 1390 260 {lab=p1}
C {lab_pin.sym} 1390 260 0 1 {name=l31 sig_type=std_logic lab=p1}
N 1460 260 1490 260 {lab=vss}
C {lab_pin.sym} 1490 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=S3P
l=0.13u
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
N 1820 230 1820 210 {lab=vbias}
C {lab_pin.sym} 1820 210 0 0 {name=l33 sig_type=std_logic lab=vbias}
N 1820 290 1820 310 {lab=bot1}
C {lab_pin.sym} 1820 310 0 0 {name=l34 sig_type=std_logic lab=bot1}
N 1780 260 1750 260 {lab=p1b}
C {lab_pin.sym} 1750 260 0 1 {name=l35 sig_type=std_logic lab=p1b}
N 1820 260 1850 260 {lab=vdd}
C {lab_pin.sym} 1850 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S3N} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=S4N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 490 20 470 {lab=tap1}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=tap1}
N 20 550 20 570 {lab=outp}
C {lab_pin.sym} 20 570 0 0 {name=l38 sig_type=std_logic lab=outp}
N -20 520 -50 520 {lab=p2}
C {lab_pin.sym} -50 520 0 1 {name=l39 sig_type=std_logic lab=p2}
N 20 520 50 520 {lab=vss}
C {lab_pin.sym} 50 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=S4P
l=0.13u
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
N 380 490 380 470 {lab=outp}
C {lab_pin.sym} 380 470 0 0 {name=l41 sig_type=std_logic lab=outp}
N 380 550 380 570 {lab=tap1}
C {lab_pin.sym} 380 570 0 0 {name=l42 sig_type=std_logic lab=tap1}
N 340 520 310 520 {lab=p2b}
C {lab_pin.sym} 310 520 0 1 {name=l43 sig_type=std_logic lab=p2b}
N 380 520 410 520 {lab=vdd}
C {lab_pin.sym} 410 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S4N} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=S5N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 490 740 470 {lab=tan1}
C {lab_pin.sym} 740 470 0 0 {name=l45 sig_type=std_logic lab=tan1}
N 740 550 740 570 {lab=outn}
C {lab_pin.sym} 740 570 0 0 {name=l46 sig_type=std_logic lab=outn}
N 700 520 670 520 {lab=p2}
C {lab_pin.sym} 670 520 0 1 {name=l47 sig_type=std_logic lab=p2}
N 740 520 770 520 {lab=vss}
C {lab_pin.sym} 770 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=S5P
l=0.13u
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
N 1100 490 1100 470 {lab=outn}
C {lab_pin.sym} 1100 470 0 0 {name=l49 sig_type=std_logic lab=outn}
N 1100 550 1100 570 {lab=tan1}
C {lab_pin.sym} 1100 570 0 0 {name=l50 sig_type=std_logic lab=tan1}
N 1060 520 1030 520 {lab=p2b}
C {lab_pin.sym} 1030 520 0 1 {name=l51 sig_type=std_logic lab=p2b}
N 1100 520 1130 520 {lab=vdd}
C {lab_pin.sym} 1130 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S5N} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=S6N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 490 1460 470 {lab=bot1}
C {lab_pin.sym} 1460 470 0 0 {name=l53 sig_type=std_logic lab=bot1}
N 1460 550 1460 570 {lab=cmfb}
C {lab_pin.sym} 1460 570 0 0 {name=l54 sig_type=std_logic lab=cmfb}
N 1420 520 1390 520 {lab=p2}
C {lab_pin.sym} 1390 520 0 1 {name=l55 sig_type=std_logic lab=p2}
N 1460 520 1490 520 {lab=vss}
C {lab_pin.sym} 1490 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=S6P
l=0.13u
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
N 1820 490 1820 470 {lab=cmfb}
C {lab_pin.sym} 1820 470 0 0 {name=l57 sig_type=std_logic lab=cmfb}
N 1820 550 1820 570 {lab=bot1}
C {lab_pin.sym} 1820 570 0 0 {name=l58 sig_type=std_logic lab=bot1}
N 1780 520 1750 520 {lab=p2b}
C {lab_pin.sym} 1750 520 0 1 {name=l59 sig_type=std_logic lab=p2b}
N 1820 520 1850 520 {lab=vdd}
C {lab_pin.sym} 1850 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S6N} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=S7N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 750 20 730 {lab=tap2}
C {lab_pin.sym} 20 730 0 0 {name=l61 sig_type=std_logic lab=tap2}
N 20 810 20 830 {lab=vcmo}
C {lab_pin.sym} 20 830 0 0 {name=l62 sig_type=std_logic lab=vcmo}
N -20 780 -50 780 {lab=p2}
C {lab_pin.sym} -50 780 0 1 {name=l63 sig_type=std_logic lab=p2}
N 20 780 50 780 {lab=vss}
C {lab_pin.sym} 50 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=S7P
l=0.13u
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
N 380 750 380 730 {lab=vcmo}
C {lab_pin.sym} 380 730 0 0 {name=l65 sig_type=std_logic lab=vcmo}
N 380 810 380 830 {lab=tap2}
C {lab_pin.sym} 380 830 0 0 {name=l66 sig_type=std_logic lab=tap2}
N 340 780 310 780 {lab=p2b}
C {lab_pin.sym} 310 780 0 1 {name=l67 sig_type=std_logic lab=p2b}
N 380 780 410 780 {lab=vdd}
C {lab_pin.sym} 410 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S7N} 420 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=S8N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 750 740 730 {lab=tan2}
C {lab_pin.sym} 740 730 0 0 {name=l69 sig_type=std_logic lab=tan2}
N 740 810 740 830 {lab=vcmo}
C {lab_pin.sym} 740 830 0 0 {name=l70 sig_type=std_logic lab=vcmo}
N 700 780 670 780 {lab=p2}
C {lab_pin.sym} 670 780 0 1 {name=l71 sig_type=std_logic lab=p2}
N 740 780 770 780 {lab=vss}
C {lab_pin.sym} 770 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 780 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=S8P
l=0.13u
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
N 1100 750 1100 730 {lab=vcmo}
C {lab_pin.sym} 1100 730 0 0 {name=l73 sig_type=std_logic lab=vcmo}
N 1100 810 1100 830 {lab=tan2}
C {lab_pin.sym} 1100 830 0 0 {name=l74 sig_type=std_logic lab=tan2}
N 1060 780 1030 780 {lab=p2b}
C {lab_pin.sym} 1030 780 0 1 {name=l75 sig_type=std_logic lab=p2b}
N 1100 780 1130 780 {lab=vdd}
C {lab_pin.sym} 1130 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S8N} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=S9N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 750 1460 730 {lab=bot2}
C {lab_pin.sym} 1460 730 0 0 {name=l77 sig_type=std_logic lab=bot2}
N 1460 810 1460 830 {lab=vbias}
C {lab_pin.sym} 1460 830 0 0 {name=l78 sig_type=std_logic lab=vbias}
N 1420 780 1390 780 {lab=p2}
C {lab_pin.sym} 1390 780 0 1 {name=l79 sig_type=std_logic lab=p2}
N 1460 780 1490 780 {lab=vss}
C {lab_pin.sym} 1490 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 1500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=S9P
l=0.13u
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
N 1820 750 1820 730 {lab=vbias}
C {lab_pin.sym} 1820 730 0 0 {name=l81 sig_type=std_logic lab=vbias}
N 1820 810 1820 830 {lab=bot2}
C {lab_pin.sym} 1820 830 0 0 {name=l82 sig_type=std_logic lab=bot2}
N 1780 780 1750 780 {lab=p2b}
C {lab_pin.sym} 1750 780 0 1 {name=l83 sig_type=std_logic lab=p2b}
N 1820 780 1850 780 {lab=vdd}
C {lab_pin.sym} 1850 780 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S9N} 1860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=S10N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 1010 20 990 {lab=tap2}
C {lab_pin.sym} 20 990 0 0 {name=l85 sig_type=std_logic lab=tap2}
N 20 1070 20 1090 {lab=outp}
C {lab_pin.sym} 20 1090 0 0 {name=l86 sig_type=std_logic lab=outp}
N -20 1040 -50 1040 {lab=p1}
C {lab_pin.sym} -50 1040 0 1 {name=l87 sig_type=std_logic lab=p1}
N 20 1040 50 1040 {lab=vss}
C {lab_pin.sym} 50 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=S10P
l=0.13u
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
N 380 1010 380 990 {lab=outp}
C {lab_pin.sym} 380 990 0 0 {name=l89 sig_type=std_logic lab=outp}
N 380 1070 380 1090 {lab=tap2}
C {lab_pin.sym} 380 1090 0 0 {name=l90 sig_type=std_logic lab=tap2}
N 340 1040 310 1040 {lab=p1b}
C {lab_pin.sym} 310 1040 0 1 {name=l91 sig_type=std_logic lab=p1b}
N 380 1040 410 1040 {lab=vdd}
C {lab_pin.sym} 410 1040 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S10N} 420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=S11N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 1010 740 990 {lab=tan2}
C {lab_pin.sym} 740 990 0 0 {name=l93 sig_type=std_logic lab=tan2}
N 740 1070 740 1090 {lab=outn}
C {lab_pin.sym} 740 1090 0 0 {name=l94 sig_type=std_logic lab=outn}
N 700 1040 670 1040 {lab=p1}
C {lab_pin.sym} 670 1040 0 1 {name=l95 sig_type=std_logic lab=p1}
N 740 1040 770 1040 {lab=vss}
C {lab_pin.sym} 770 1040 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 780 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=S11P
l=0.13u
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
N 1100 1010 1100 990 {lab=outn}
C {lab_pin.sym} 1100 990 0 0 {name=l97 sig_type=std_logic lab=outn}
N 1100 1070 1100 1090 {lab=tan2}
C {lab_pin.sym} 1100 1090 0 0 {name=l98 sig_type=std_logic lab=tan2}
N 1060 1040 1030 1040 {lab=p1b}
C {lab_pin.sym} 1030 1040 0 1 {name=l99 sig_type=std_logic lab=p1b}
N 1100 1040 1130 1040 {lab=vdd}
C {lab_pin.sym} 1130 1040 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S11N} 1140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=S12N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 1010 1460 990 {lab=bot2}
C {lab_pin.sym} 1460 990 0 0 {name=l101 sig_type=std_logic lab=bot2}
N 1460 1070 1460 1090 {lab=cmfb}
C {lab_pin.sym} 1460 1090 0 0 {name=l102 sig_type=std_logic lab=cmfb}
N 1420 1040 1390 1040 {lab=p1}
C {lab_pin.sym} 1390 1040 0 1 {name=l103 sig_type=std_logic lab=p1}
N 1460 1040 1490 1040 {lab=vss}
C {lab_pin.sym} 1490 1040 0 0 {name=l104 sig_type=std_logic lab=vss}
T {0.5u/0.13u} 1500 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=S12P
l=0.13u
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
N 1820 1010 1820 990 {lab=cmfb}
C {lab_pin.sym} 1820 990 0 0 {name=l105 sig_type=std_logic lab=cmfb}
N 1820 1070 1820 1090 {lab=bot2}
C {lab_pin.sym} 1820 1090 0 0 {name=l106 sig_type=std_logic lab=bot2}
N 1780 1040 1750 1040 {lab=p1b}
C {lab_pin.sym} 1750 1040 0 1 {name=l107 sig_type=std_logic lab=p1b}
N 1820 1040 1850 1040 {lab=vdd}
C {lab_pin.sym} 1850 1040 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {0.5u/0.13u, pairs S12N} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
N 0 1270 0 1250 {lab=cmfb}
C {lab_pin.sym} 0 1250 0 0 {name=l109 sig_type=std_logic lab=cmfb}
N 0 1330 0 1350 {lab=vss}
C {lab_pin.sym} 0 1350 0 0 {name=l110 sig_type=std_logic lab=vss}
T {cmfb wire} 30 1240 0 0 0.2 0.2 {}
