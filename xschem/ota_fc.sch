v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota_fc.sch    Folded cascode OTA, PMOS input pair
------------------------------------------------------------} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=vbp}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -300 20 0 0 {name=p9 lab=vbn}
C {iopin.sym} -300 60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0
l=4.16u
w=56u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=10.64p
as=11.84p
pd=61.32u
ps=69.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=tail}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=tail}
N -20 0 -50 0 {lab=vbp}
C {lab_pin.sym} -50 0 0 1 {name=l3 sig_type=std_logic lab=vbp}
N 20 0 50 0 {lab=vdd}
C {lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {56u/4.16u ng=14, 9.3 uA tail, L trims out the higher Vds of M0} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M1
l=1u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=12.16p
as=14.56p
pd=67.04u
ps=83.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 -30 380 -50 {lab=tail}
C {lab_pin.sym} 380 -50 0 0 {name=l5 sig_type=std_logic lab=tail}
N 380 30 380 50 {lab=foldn}
C {lab_pin.sym} 380 50 0 0 {name=l6 sig_type=std_logic lab=foldn}
N 340 0 310 0 {lab=inp}
C {lab_pin.sym} 310 0 0 1 {name=l7 sig_type=std_logic lab=inp}
N 380 0 410 0 {lab=tail}
C {lab_pin.sym} 410 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {64u/1u ng=8, weak inversion for gm, L near 1u for headroom at vcmi} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2
l=1u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=12.16p
as=14.56p
pd=67.04u
ps=83.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 -30 740 -50 {lab=tail}
C {lab_pin.sym} 740 -50 0 0 {name=l9 sig_type=std_logic lab=tail}
N 740 30 740 50 {lab=foldp}
C {lab_pin.sym} 740 50 0 0 {name=l10 sig_type=std_logic lab=foldp}
N 700 0 670 0 {lab=inn}
C {lab_pin.sym} 670 0 0 1 {name=l11 sig_type=std_logic lab=inn}
N 740 0 770 0 {lab=tail}
C {lab_pin.sym} 770 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {64u/1u ng=8, matched to M1} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3
l=4u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56p
as=5.76p
pd=26.28u
ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1100 -30 1100 -50 {lab=vdd}
C {lab_pin.sym} 1100 -50 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1100 30 1100 50 {lab=srcp}
C {lab_pin.sym} 1100 50 0 0 {name=l14 sig_type=std_logic lab=srcp}
N 1060 0 1030 0 {lab=vbp}
C {lab_pin.sym} 1030 0 0 1 {name=l15 sig_type=std_logic lab=vbp}
N 1100 0 1130 0 {lab=vdd}
C {lab_pin.sym} 1130 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {24u/4u ng=6, 4 uA, long for low gm, same 4u finger as M0} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4
l=4u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56p
as=5.76p
pd=26.28u
ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 -30 1460 -50 {lab=vdd}
C {lab_pin.sym} 1460 -50 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1460 30 1460 50 {lab=srcn}
C {lab_pin.sym} 1460 50 0 0 {name=l18 sig_type=std_logic lab=srcn}
N 1420 0 1390 0 {lab=vbp}
C {lab_pin.sym} 1390 0 0 1 {name=l19 sig_type=std_logic lab=vbp}
N 1460 0 1490 0 {lab=vdd}
C {lab_pin.sym} 1490 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {24u/4u ng=6, matched to M3} 1500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56p
as=5.76p
pd=26.28u
ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1820 -30 1820 -50 {lab=srcp}
C {lab_pin.sym} 1820 -50 0 0 {name=l21 sig_type=std_logic lab=srcp}
N 1820 30 1820 50 {lab=outp}
C {lab_pin.sym} 1820 50 0 0 {name=l22 sig_type=std_logic lab=outp}
N 1780 0 1750 0 {lab=vbpc}
C {lab_pin.sym} 1750 0 0 1 {name=l23 sig_type=std_logic lab=vbpc}
N 1820 0 1850 0 {lab=vdd}
C {lab_pin.sym} 1850 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {24u/1u ng=6, cascode} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56p
as=5.76p
pd=26.28u
ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 230 20 210 {lab=srcn}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=srcn}
N 20 290 20 310 {lab=outn}
C {lab_pin.sym} 20 310 0 0 {name=l26 sig_type=std_logic lab=outn}
N -20 260 -50 260 {lab=vbpc}
C {lab_pin.sym} -50 260 0 1 {name=l27 sig_type=std_logic lab=vbpc}
N 20 260 50 260 {lab=vdd}
C {lab_pin.sym} 50 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {24u/1u ng=6, matched to M5} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M7
l=5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=4.56p
as=5.16p
pd=28.56u
ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 380 230 380 210 {lab=outp}
C {lab_pin.sym} 380 210 0 0 {name=l29 sig_type=std_logic lab=outp}
N 380 290 380 310 {lab=foldp}
C {lab_pin.sym} 380 310 0 0 {name=l30 sig_type=std_logic lab=foldp}
N 340 260 310 260 {lab=vbnc}
C {lab_pin.sym} 310 260 0 1 {name=l31 sig_type=std_logic lab=vbnc}
N 380 260 410 260 {lab=vss}
C {lab_pin.sym} 410 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {24u/5u ng=12, long L because NMOS gm/gds stays near 40} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M8
l=5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=4.56p
as=5.16p
pd=28.56u
ps=33.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 230 740 210 {lab=outn}
C {lab_pin.sym} 740 210 0 0 {name=l33 sig_type=std_logic lab=outn}
N 740 290 740 310 {lab=foldn}
C {lab_pin.sym} 740 310 0 0 {name=l34 sig_type=std_logic lab=foldn}
N 700 260 670 260 {lab=vbnc}
C {lab_pin.sym} 670 260 0 1 {name=l35 sig_type=std_logic lab=vbnc}
N 740 260 770 260 {lab=vss}
C {lab_pin.sym} 770 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {24u/5u ng=12, matched to M7} 780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M9
l=16u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.28p
as=2.88p
pd=14.28u
ps=18.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1100 230 1100 210 {lab=foldp}
C {lab_pin.sym} 1100 210 0 0 {name=l37 sig_type=std_logic lab=foldp}
N 1100 290 1100 310 {lab=vss}
C {lab_pin.sym} 1100 310 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1060 260 1030 260 {lab=vbn}
C {lab_pin.sym} 1030 260 0 1 {name=l39 sig_type=std_logic lab=vbn}
N 1100 260 1130 260 {lab=vss}
C {lab_pin.sym} 1130 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {12u/16u ng=6, fixed half of the sink, strong inversion for ro and low gm} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M10
l=16u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.28p
as=2.88p
pd=14.28u
ps=18.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1460 230 1460 210 {lab=foldn}
C {lab_pin.sym} 1460 210 0 0 {name=l41 sig_type=std_logic lab=foldn}
N 1460 290 1460 310 {lab=vss}
C {lab_pin.sym} 1460 310 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1420 260 1390 260 {lab=vbn}
C {lab_pin.sym} 1390 260 0 1 {name=l43 sig_type=std_logic lab=vbn}
N 1460 260 1490 260 {lab=vss}
C {lab_pin.sym} 1490 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {12u/16u ng=6, matched to M9} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M11
l=16u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.28p
as=2.88p
pd=14.28u
ps=18.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1820 230 1820 210 {lab=foldp}
C {lab_pin.sym} 1820 210 0 0 {name=l45 sig_type=std_logic lab=foldp}
N 1820 290 1820 310 {lab=vss}
C {lab_pin.sym} 1820 310 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1780 260 1750 260 {lab=cmfb}
C {lab_pin.sym} 1750 260 0 1 {name=l47 sig_type=std_logic lab=cmfb}
N 1820 260 1850 260 {lab=vss}
C {lab_pin.sym} 1850 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {12u/16u ng=6, half of the sink set by cmfb} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12
l=16u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=2.28p
as=2.88p
pd=14.28u
ps=18.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 490 20 470 {lab=foldn}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=foldn}
N 20 550 20 570 {lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l50 sig_type=std_logic lab=vss}
N -20 520 -50 520 {lab=cmfb}
C {lab_pin.sym} -50 520 0 1 {name=l51 sig_type=std_logic lab=cmfb}
N 20 520 50 520 {lab=vss}
C {lab_pin.sym} 50 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {12u/16u ng=6, matched to M11} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 520 0 0 {name=C7
model=cap_cmim
w=93u
l=93u
m=1
spiceprefix=X}
N 360 490 360 470 {lab=outp}
C {lab_pin.sym} 360 470 0 0 {name=l53 sig_type=std_logic lab=outp}
N 360 550 360 570 {lab=vss}
C {lab_pin.sym} 360 570 0 0 {name=l54 sig_type=std_logic lab=vss}
T {13 pF MIM, limits the noise bandwidth to what settling at ss_cold needs} 390 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=C8
model=cap_cmim
w=93u
l=93u
m=1
spiceprefix=X}
N 720 490 720 470 {lab=outn}
C {lab_pin.sym} 720 470 0 0 {name=l55 sig_type=std_logic lab=outn}
N 720 550 720 570 {lab=vss}
C {lab_pin.sym} 720 570 0 0 {name=l56 sig_type=std_logic lab=vss}
T {13 pF MIM, matched to C7} 750 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 520 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 1080 490 1080 470 {lab=outp}
C {lab_pin.sym} 1080 470 0 0 {name=l57 sig_type=std_logic lab=outp}
N 1080 550 1080 570 {lab=vss}
C {lab_pin.sym} 1080 570 0 0 {name=l58 sig_type=std_logic lab=vss}
T {output wire} 1110 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
N 1440 490 1440 470 {lab=outn}
C {lab_pin.sym} 1440 470 0 0 {name=l59 sig_type=std_logic lab=outn}
N 1440 550 1440 570 {lab=vss}
C {lab_pin.sym} 1440 570 0 0 {name=l60 sig_type=std_logic lab=vss}
T {output wire} 1470 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 1800 490 1800 470 {lab=foldp}
C {lab_pin.sym} 1800 470 0 0 {name=l61 sig_type=std_logic lab=foldp}
N 1800 550 1800 570 {lab=vss}
C {lab_pin.sym} 1800 570 0 0 {name=l62 sig_type=std_logic lab=vss}
T {folding node wire} 1830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 0 750 0 730 {lab=foldn}
C {lab_pin.sym} 0 730 0 0 {name=l63 sig_type=std_logic lab=foldn}
N 0 810 0 830 {lab=vss}
C {lab_pin.sym} 0 830 0 0 {name=l64 sig_type=std_logic lab=vss}
T {folding node wire} 30 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 780 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 360 750 360 730 {lab=inp}
C {lab_pin.sym} 360 730 0 0 {name=l65 sig_type=std_logic lab=inp}
N 360 810 360 830 {lab=vss}
C {lab_pin.sym} 360 830 0 0 {name=l66 sig_type=std_logic lab=vss}
T {input wire} 390 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 780 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 720 750 720 730 {lab=inn}
C {lab_pin.sym} 720 730 0 0 {name=l67 sig_type=std_logic lab=inn}
N 720 810 720 830 {lab=vss}
C {lab_pin.sym} 720 830 0 0 {name=l68 sig_type=std_logic lab=vss}
T {input wire} 750 720 0 0 0.2 0.2 {}
