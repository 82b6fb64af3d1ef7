v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clk_gen.sch    Non-overlapping phases and slot boundary order
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 30 0 0 {name=p2 lab=p1}
C {opin.sym} -400 60 0 0 {name=p3 lab=p1b}
C {opin.sym} -400 90 0 0 {name=p4 lab=p1e}
C {opin.sym} -400 120 0 0 {name=p5 lab=p1eb}
C {opin.sym} -400 150 0 0 {name=p6 lab=p2}
C {opin.sym} -400 180 0 0 {name=p7 lab=p2b}
C {opin.sym} -400 210 0 0 {name=p8 lab=p2e}
C {opin.sym} -400 240 0 0 {name=p9 lab=p2eb}
C {opin.sym} -400 270 0 0 {name=p10 lab=we}
C {opin.sym} -400 300 0 0 {name=p11 lab=web}
C {opin.sym} -400 330 0 0 {name=p12 lab=wee}
C {opin.sym} -400 360 0 0 {name=p13 lab=weeb}
C {opin.sym} -400 390 0 0 {name=p14 lab=rs}
C {opin.sym} -400 420 0 0 {name=p15 lab=rsb}
C {opin.sym} -400 450 0 0 {name=p16 lab=strobe}
C {opin.sym} -400 480 0 0 {name=p17 lab=seq_clk}
C {iopin.sym} -400 510 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 540 0 0 {name=p19 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=clk_b}
T {inv_1, clk sees one small gate} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 150 0 0 {name=x2
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 150 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 40 150 0 0 {name=l4 sig_type=std_logic lab=d0}
T {inv_2, d0 fans out to four gates} 70 100 0 0 0.2 0.2 {}
T {Delay taps d1 to d9, one boundary step each} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.3u/4u, sets the mid-period step} 470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 50 0 0 {name=C1
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 550 20 0 0 {name=l13 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 550 80 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 50 0 0 {name=x3
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 50 0 0 {name=l15 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 740 50 0 0 {name=l16 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {0.3u/4u, sets the mid-period step} 970 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M4
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 70 0 0 {name=l21 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 880 100 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 970 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 50 0 0 {name=C2
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 20 0 0 {name=l25 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1050 80 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 50 0 0 {name=x4
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 50 0 0 {name=l27 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1240 50 0 0 {name=l28 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M5
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {0.3u/4u, sets the mid-period step} 1470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M6
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 70 0 0 {name=l33 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 1470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 50 0 0 {name=C3
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 20 0 0 {name=l37 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1550 80 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 50 0 0 {name=x5
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 50 0 0 {name=l39 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1740 50 0 0 {name=l40 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 330 0 0 {name=M7
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 360 0 0 {name=l41 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 380 330 0 0 {name=l42 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 300 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 430 0 0 {name=M8
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 400 0 0 {name=l45 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 380 430 0 0 {name=l46 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 460 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 530 0 0 {name=M9
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 570 560 0 0 {name=l49 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 530 530 0 0 {name=l50 sig_type=std_logic lab=d2}
C {lab_pin.sym} 570 500 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 530 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 380 0 0 {name=C4
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 550 350 0 0 {name=l53 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 550 410 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 380 0 0 {name=x6
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 380 0 0 {name=l55 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 740 380 0 0 {name=l56 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 330 0 0 {name=M10
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 360 0 0 {name=l57 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 880 330 0 0 {name=l58 sig_type=std_logic lab=d4}
C {lab_pin.sym} 920 300 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 330 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 970 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 430 0 0 {name=M11
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 400 0 0 {name=l61 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 880 430 0 0 {name=l62 sig_type=std_logic lab=d4}
C {lab_pin.sym} 920 460 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 430 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 970 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 530 0 0 {name=M12
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1070 560 0 0 {name=l65 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 1030 530 0 0 {name=l66 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1070 500 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 530 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 380 0 0 {name=C5
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 350 0 0 {name=l69 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 1050 410 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 380 0 0 {name=x7
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 380 0 0 {name=l71 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 1240 380 0 0 {name=l72 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 330 0 0 {name=M13
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 360 0 0 {name=l73 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1380 330 0 0 {name=l74 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1420 300 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 1470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 430 0 0 {name=M14
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 400 0 0 {name=l77 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1380 430 0 0 {name=l78 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1420 460 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 430 0 0 {name=l80 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 1470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 530 0 0 {name=M15
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1570 560 0 0 {name=l81 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1530 530 0 0 {name=l82 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1570 500 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 530 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 380 0 0 {name=C6
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 350 0 0 {name=l85 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1550 410 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 380 0 0 {name=x8
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 380 0 0 {name=l87 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1740 380 0 0 {name=l88 sig_type=std_logic lab=d6}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=M16
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 690 0 0 {name=l89 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 380 660 0 0 {name=l90 sig_type=std_logic lab=d6}
C {lab_pin.sym} 420 630 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 660 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 470 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M17
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 730 0 0 {name=l93 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 380 760 0 0 {name=l94 sig_type=std_logic lab=d6}
C {lab_pin.sym} 420 790 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 760 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 470 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 860 0 0 {name=M18
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 570 890 0 0 {name=l97 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 530 860 0 0 {name=l98 sig_type=std_logic lab=d2}
C {lab_pin.sym} 570 830 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 860 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 620 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 710 0 0 {name=C7
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 550 680 0 0 {name=l101 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 550 740 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 710 0 0 {name=x9
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 710 0 0 {name=l103 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 740 710 0 0 {name=l104 sig_type=std_logic lab=d7}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=M19
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 690 0 0 {name=l105 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 880 660 0 0 {name=l106 sig_type=std_logic lab=d7}
C {lab_pin.sym} 920 630 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 660 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 970 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=M20
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 730 0 0 {name=l109 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 880 760 0 0 {name=l110 sig_type=std_logic lab=d7}
C {lab_pin.sym} 920 790 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 760 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 970 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 860 0 0 {name=M21
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1070 890 0 0 {name=l113 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 1030 860 0 0 {name=l114 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1070 830 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 860 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 1120 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 710 0 0 {name=C8
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 680 0 0 {name=l117 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 1050 740 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 710 0 0 {name=x10
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 710 0 0 {name=l119 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 1240 710 0 0 {name=l120 sig_type=std_logic lab=d8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 660 0 0 {name=M22
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 690 0 0 {name=l121 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1380 660 0 0 {name=l122 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1420 630 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 660 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {0.3u/4u, pulls the ramp up at mid-period} 1470 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 760 0 0 {name=M23
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 730 0 0 {name=l125 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1380 760 0 0 {name=l126 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1420 790 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 760 0 0 {name=l128 sig_type=std_logic lab=vss}
T {0.3u/13u, sets the boundary step} 1470 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 860 0 0 {name=M24
w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1570 890 0 0 {name=l129 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1530 860 0 0 {name=l130 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1570 830 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 860 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {1u/0.13u, resets the tap as d2 falls, over the weak NMOS} 1620 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 710 0 0 {name=C9
model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 680 0 0 {name=l133 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1550 740 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 710 0 0 {name=x11
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 710 0 0 {name=l135 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1740 710 0 0 {name=l136 sig_type=std_logic lab=d9}
T {Decode and drivers} 400 900 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1000 0 0 {name=x12
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1000 0 0 {name=l137 sig_type=std_logic lab=d7}
C {lab_pin.sym} 440 1000 0 0 {name=l138 sig_type=std_logic lab=d7b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 1000 0 0 {name=x13
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1000 0 0 {name=l139 sig_type=std_logic lab=d8}
C {lab_pin.sym} 690 1000 0 0 {name=l140 sig_type=std_logic lab=d8b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 1150 0 0 {name=x14
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1130 0 0 {name=l141 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 1170 0 0 {name=l142 sig_type=std_logic lab=d9}
C {lab_pin.sym} 460 1150 0 0 {name=l143 sig_type=std_logic lab=n_p1}
T {p1 from d9 to d1} 470 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 650 1150 0 0 {name=x15
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1150 0 0 {name=l144 sig_type=std_logic lab=n_p1}
C {lab_pin.sym} 690 1150 0 0 {name=l145 sig_type=std_logic lab=p1}
T {3 pF of switch gates} 720 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 1150 0 0 {name=x16
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1150 0 0 {name=l146 sig_type=std_logic lab=p1}
C {lab_pin.sym} 940 1150 0 0 {name=l147 sig_type=std_logic lab=p1b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 1300 0 0 {name=x17
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1280 0 0 {name=l148 sig_type=std_logic lab=d0}
C {lab_pin.sym} 340 1320 0 0 {name=l149 sig_type=std_logic lab=d9}
C {lab_pin.sym} 460 1300 0 0 {name=l150 sig_type=std_logic lab=n_p1e}
T {p1e from d9 to d0} 470 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 650 1300 0 0 {name=x18
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1300 0 0 {name=l151 sig_type=std_logic lab=n_p1e}
C {lab_pin.sym} 690 1300 0 0 {name=l152 sig_type=std_logic lab=p1e}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 1300 0 0 {name=x19
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1300 0 0 {name=l153 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 940 1300 0 0 {name=l154 sig_type=std_logic lab=p1eb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 400 1450 0 0 {name=x20
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1430 0 0 {name=l155 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 1470 0 0 {name=l156 sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 1450 0 0 {name=l157 sig_type=std_logic lab=n_p2}
T {p2 from d2 falling to d1 rising} 470 1400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 650 1450 0 0 {name=x21
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1450 0 0 {name=l158 sig_type=std_logic lab=n_p2}
C {lab_pin.sym} 690 1450 0 0 {name=l159 sig_type=std_logic lab=p2b}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 1450 0 0 {name=x22
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1450 0 0 {name=l160 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 940 1450 0 0 {name=l161 sig_type=std_logic lab=p2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 400 1600 0 0 {name=x23
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1580 0 0 {name=l162 sig_type=std_logic lab=d0}
C {lab_pin.sym} 340 1620 0 0 {name=l163 sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 1600 0 0 {name=l164 sig_type=std_logic lab=n_p2e}
T {p2e from d2 falling to d0 rising} 470 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 650 1600 0 0 {name=x24
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1600 0 0 {name=l165 sig_type=std_logic lab=n_p2e}
C {lab_pin.sym} 690 1600 0 0 {name=l166 sig_type=std_logic lab=p2eb}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 1600 0 0 {name=x25
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1600 0 0 {name=l167 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 940 1600 0 0 {name=l168 sig_type=std_logic lab=p2e}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 1750 0 0 {name=x26
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1710 0 0 {name=l169 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 1750 0 0 {name=l170 sig_type=std_logic lab=d3}
C {lab_pin.sym} 340 1790 0 0 {name=l171 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 460 1750 0 0 {name=l172 sig_type=std_logic lab=n_wee}
T {wee low from d3 to d8} 470 1700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 1750 0 0 {name=x27
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1750 0 0 {name=l173 sig_type=std_logic lab=n_wee}
C {lab_pin.sym} 690 1750 0 0 {name=l174 sig_type=std_logic lab=weeb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 1750 0 0 {name=x28
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1750 0 0 {name=l175 sig_type=std_logic lab=weeb}
C {lab_pin.sym} 940 1750 0 0 {name=l176 sig_type=std_logic lab=wee}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 1900 0 0 {name=x29
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1860 0 0 {name=l177 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 1900 0 0 {name=l178 sig_type=std_logic lab=d4}
C {lab_pin.sym} 340 1940 0 0 {name=l179 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 460 1900 0 0 {name=l180 sig_type=std_logic lab=n_we}
T {we low from d4 to d8} 470 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 1900 0 0 {name=x30
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1900 0 0 {name=l181 sig_type=std_logic lab=n_we}
C {lab_pin.sym} 690 1900 0 0 {name=l182 sig_type=std_logic lab=web}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 1900 0 0 {name=x31
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1900 0 0 {name=l183 sig_type=std_logic lab=web}
C {lab_pin.sym} 940 1900 0 0 {name=l184 sig_type=std_logic lab=we}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 400 2050 0 0 {name=x32
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 2010 0 0 {name=l185 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 2050 0 0 {name=l186 sig_type=std_logic lab=d5}
C {lab_pin.sym} 340 2090 0 0 {name=l187 sig_type=std_logic lab=d7b}
C {lab_pin.sym} 460 2050 0 0 {name=l188 sig_type=std_logic lab=n_rs}
T {rs high from d5 to d7} 470 2000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 650 2050 0 0 {name=x33
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 2050 0 0 {name=l189 sig_type=std_logic lab=n_rs}
C {lab_pin.sym} 690 2050 0 0 {name=l190 sig_type=std_logic lab=rs}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 2050 0 0 {name=x34
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 2050 0 0 {name=l191 sig_type=std_logic lab=n_rs}
C {lab_pin.sym} 940 2050 0 0 {name=l192 sig_type=std_logic lab=n_rs_c}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1150 2050 0 0 {name=x35
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 2050 0 0 {name=l193 sig_type=std_logic lab=n_rs_c}
C {lab_pin.sym} 1190 2050 0 0 {name=l194 sig_type=std_logic lab=rsb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 2200 0 0 {name=x36
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 2180 0 0 {name=l195 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 2220 0 0 {name=l196 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 460 2200 0 0 {name=l197 sig_type=std_logic lab=n_strobe}
T {strobe high from d2 to d8} 470 2150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 2200 0 0 {name=x37
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 2200 0 0 {name=l198 sig_type=std_logic lab=n_strobe}
C {lab_pin.sym} 690 2200 0 0 {name=l199 sig_type=std_logic lab=strobe}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 2350 0 0 {name=x38
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2350 0 0 {name=l200 sig_type=std_logic lab=d6}
C {lab_pin.sym} 440 2350 0 0 {name=l201 sig_type=std_logic lab=n_seq}
T {seq_clk rises at d6} 470 2300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 2350 0 0 {name=x39
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 2350 0 0 {name=l202 sig_type=std_logic lab=n_seq}
C {lab_pin.sym} 690 2350 0 0 {name=l203 sig_type=std_logic lab=seq_clk}
