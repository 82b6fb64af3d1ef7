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
T {inv_2, d0 fans out to three gates} 70 100 0 0 0.2 0.2 {}
T {Delay taps d1 to d9, one boundary step each} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.3u/4u, mid-period step 40 ns at ff_hot} 470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.3u/13u, boundary step 32 ns at ff_hot, 41 ns at ss_cold} 470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 50 0 0 {name=C1
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 550 20 0 0 {name=l13 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 550 80 0 0 {name=l14 sig_type=std_logic lab=vss}
T {10u x 10u, 0.15 pF ramp capacitor} 620 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 50 0 0 {name=x3
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 50 0 0 {name=l15 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 740 50 0 0 {name=l16 sig_type=std_logic lab=d1}
T {inv_1 restores the slow ramp} 770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 970 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M4
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 70 0 0 {name=l21 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 880 100 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 970 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 50 0 0 {name=C2
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 20 0 0 {name=l25 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1050 80 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1120 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 50 0 0 {name=x4
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 50 0 0 {name=l27 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1240 50 0 0 {name=l28 sig_type=std_logic lab=d2}
T {inv_1 restores the slow ramp} 1270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M5
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 1470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M6
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 70 0 0 {name=l33 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 1470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 50 0 0 {name=C3
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 20 0 0 {name=l37 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1550 80 0 0 {name=l38 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1620 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 50 0 0 {name=x5
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 50 0 0 {name=l39 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1740 50 0 0 {name=l40 sig_type=std_logic lab=d3}
T {inv_1 restores the slow ramp} 1770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 330 0 0 {name=l41 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M8
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 370 0 0 {name=l45 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 380 400 0 0 {name=l46 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 470 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 350 0 0 {name=C4
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 550 320 0 0 {name=l49 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 550 380 0 0 {name=l50 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 620 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 350 0 0 {name=x6
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 350 0 0 {name=l51 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 740 350 0 0 {name=l52 sig_type=std_logic lab=d4}
T {inv_1 restores the slow ramp} 770 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M9
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 330 0 0 {name=l53 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 880 300 0 0 {name=l54 sig_type=std_logic lab=d4}
C {lab_pin.sym} 920 270 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 970 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M10
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 370 0 0 {name=l57 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 880 400 0 0 {name=l58 sig_type=std_logic lab=d4}
C {lab_pin.sym} 920 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 970 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 350 0 0 {name=C5
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 320 0 0 {name=l61 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 1050 380 0 0 {name=l62 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 350 0 0 {name=x7
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 350 0 0 {name=l63 sig_type=std_logic lab=ramp5}
C {lab_pin.sym} 1240 350 0 0 {name=l64 sig_type=std_logic lab=d5}
T {inv_1 restores the slow ramp} 1270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M11
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 330 0 0 {name=l65 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1380 300 0 0 {name=l66 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1420 270 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 1470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M12
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 370 0 0 {name=l69 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1380 400 0 0 {name=l70 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1420 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 1470 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 350 0 0 {name=C6
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 320 0 0 {name=l73 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1550 380 0 0 {name=l74 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1620 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 350 0 0 {name=x8
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 350 0 0 {name=l75 sig_type=std_logic lab=ramp6}
C {lab_pin.sym} 1740 350 0 0 {name=l76 sig_type=std_logic lab=d6}
T {inv_1 restores the slow ramp} 1770 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M13
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 630 0 0 {name=l77 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=d6}
C {lab_pin.sym} 420 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 470 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M14
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 670 0 0 {name=l81 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 380 700 0 0 {name=l82 sig_type=std_logic lab=d6}
C {lab_pin.sym} 420 730 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 650 0 0 {name=C7
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 550 620 0 0 {name=l85 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 550 680 0 0 {name=l86 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 620 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 650 0 0 {name=x9
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 650 0 0 {name=l87 sig_type=std_logic lab=ramp7}
C {lab_pin.sym} 740 650 0 0 {name=l88 sig_type=std_logic lab=d7}
T {inv_1 restores the slow ramp} 770 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M15
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 630 0 0 {name=l89 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 880 600 0 0 {name=l90 sig_type=std_logic lab=d7}
C {lab_pin.sym} 920 570 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 970 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M16
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 670 0 0 {name=l93 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 880 700 0 0 {name=l94 sig_type=std_logic lab=d7}
C {lab_pin.sym} 920 730 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 970 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 650 0 0 {name=C8
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 620 0 0 {name=l97 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 1050 680 0 0 {name=l98 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1120 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 650 0 0 {name=x10
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 650 0 0 {name=l99 sig_type=std_logic lab=ramp8}
C {lab_pin.sym} 1240 650 0 0 {name=l100 sig_type=std_logic lab=d8}
T {inv_1 restores the slow ramp} 1270 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M17
w=0.3u l=4u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 630 0 0 {name=l101 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1380 600 0 0 {name=l102 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1420 570 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {0.3u/4u, as tap 1} 1470 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M18
w=0.3u l=13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 670 0 0 {name=l105 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1380 700 0 0 {name=l106 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1420 730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {0.3u/13u, as tap 1} 1470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 650 0 0 {name=C9
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 620 0 0 {name=l109 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1550 680 0 0 {name=l110 sig_type=std_logic lab=vss}
T {10u x 10u, as tap 1} 1620 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 650 0 0 {name=x11
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 650 0 0 {name=l111 sig_type=std_logic lab=ramp9}
C {lab_pin.sym} 1740 650 0 0 {name=l112 sig_type=std_logic lab=d9}
T {inv_1 restores the slow ramp} 1770 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1000 0 0 {name=x12
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1000 0 0 {name=l113 sig_type=std_logic lab=d7}
C {lab_pin.sym} 440 1000 0 0 {name=l114 sig_type=std_logic lab=d7b}
T {inv_1, light load} 470 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1150 0 0 {name=x13
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1150 0 0 {name=l115 sig_type=std_logic lab=d8}
C {lab_pin.sym} 440 1150 0 0 {name=l116 sig_type=std_logic lab=d8b}
T {inv_1, light load} 470 1100 0 0 0.2 0.2 {}
T {Phase decode and drivers} 1000 880 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 1000 0 0 {name=x14
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 980 0 0 {name=l117 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 1020 0 0 {name=l118 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1060 1000 0 0 {name=l119 sig_type=std_logic lab=a_p1}
T {nand2_2, drives two inverters} 1070 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1250 1000 0 0 {name=x15
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1000 0 0 {name=l120 sig_type=std_logic lab=a_p1}
C {lab_pin.sym} 1290 1000 0 0 {name=l121 sig_type=std_logic lab=p1}
T {inv_16, 3 pF of switch gates} 1320 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1250 1100 0 0 {name=x16
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1100 0 0 {name=l122 sig_type=std_logic lab=a_p1}
C {lab_pin.sym} 1290 1100 0 0 {name=l123 sig_type=std_logic lab=a_p1_c}
T {inv_4, complement one stage late} 1320 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1450 1100 0 0 {name=x17
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 1100 0 0 {name=l124 sig_type=std_logic lab=a_p1_c}
C {lab_pin.sym} 1490 1100 0 0 {name=l125 sig_type=std_logic lab=p1b}
T {inv_16, 3 pF of switch gates} 1520 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 1300 0 0 {name=x18
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 1280 0 0 {name=l126 sig_type=std_logic lab=d0}
C {lab_pin.sym} 940 1320 0 0 {name=l127 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1060 1300 0 0 {name=l128 sig_type=std_logic lab=a_p1e}
T {nand2_2, drives two inverters} 1070 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1250 1300 0 0 {name=x19
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1300 0 0 {name=l129 sig_type=std_logic lab=a_p1e}
C {lab_pin.sym} 1290 1300 0 0 {name=l130 sig_type=std_logic lab=p1e}
T {inv_16, 3 pF of switch gates} 1320 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1250 1400 0 0 {name=x20
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1400 0 0 {name=l131 sig_type=std_logic lab=a_p1e}
C {lab_pin.sym} 1290 1400 0 0 {name=l132 sig_type=std_logic lab=a_p1e_c}
T {inv_4, complement one stage late} 1320 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1450 1400 0 0 {name=x21
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 1400 0 0 {name=l133 sig_type=std_logic lab=a_p1e_c}
C {lab_pin.sym} 1490 1400 0 0 {name=l134 sig_type=std_logic lab=p1eb}
T {inv_16, 3 pF of switch gates} 1520 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 1000 1600 0 0 {name=x22
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 1580 0 0 {name=l135 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 1620 0 0 {name=l136 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 1600 0 0 {name=l137 sig_type=std_logic lab=a_p2}
T {or2_2, drives two inverters} 1070 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1250 1600 0 0 {name=x23
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1600 0 0 {name=l138 sig_type=std_logic lab=a_p2}
C {lab_pin.sym} 1290 1600 0 0 {name=l139 sig_type=std_logic lab=p2}
T {inv_16, 3 pF of switch gates} 1320 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1250 1700 0 0 {name=x24
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1700 0 0 {name=l140 sig_type=std_logic lab=a_p2}
C {lab_pin.sym} 1290 1700 0 0 {name=l141 sig_type=std_logic lab=a_p2_c}
T {inv_4, complement one stage late} 1320 1650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1450 1700 0 0 {name=x25
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 1700 0 0 {name=l142 sig_type=std_logic lab=a_p2_c}
C {lab_pin.sym} 1490 1700 0 0 {name=l143 sig_type=std_logic lab=p2b}
T {inv_16, 3 pF of switch gates} 1520 1650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 1000 1900 0 0 {name=x26
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 1880 0 0 {name=l144 sig_type=std_logic lab=d0}
C {lab_pin.sym} 940 1920 0 0 {name=l145 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 1900 0 0 {name=l146 sig_type=std_logic lab=a_p2e}
T {or2_2, drives two inverters} 1070 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1250 1900 0 0 {name=x27
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 1900 0 0 {name=l147 sig_type=std_logic lab=a_p2e}
C {lab_pin.sym} 1290 1900 0 0 {name=l148 sig_type=std_logic lab=p2e}
T {inv_16, 3 pF of switch gates} 1320 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1250 2000 0 0 {name=x28
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 2000 0 0 {name=l149 sig_type=std_logic lab=a_p2e}
C {lab_pin.sym} 1290 2000 0 0 {name=l150 sig_type=std_logic lab=a_p2e_c}
T {inv_4, complement one stage late} 1320 1950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1450 2000 0 0 {name=x29
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 2000 0 0 {name=l151 sig_type=std_logic lab=a_p2e_c}
C {lab_pin.sym} 1490 2000 0 0 {name=l152 sig_type=std_logic lab=p2eb}
T {inv_16, 3 pF of switch gates} 1520 1950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1800 1000 0 0 {name=x30
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 980 0 0 {name=l153 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1740 1020 0 0 {name=l154 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 1860 1000 0 0 {name=l155 sig_type=std_logic lab=a_we}
T {and2_1, drives two inverters} 1870 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2050 1000 0 0 {name=x31
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1000 0 0 {name=l156 sig_type=std_logic lab=a_we}
C {lab_pin.sym} 2090 1000 0 0 {name=l157 sig_type=std_logic lab=we}
T {inv_4, four slot_drv inputs} 2120 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 1100 0 0 {name=x32
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1100 0 0 {name=l158 sig_type=std_logic lab=a_we}
C {lab_pin.sym} 2090 1100 0 0 {name=l159 sig_type=std_logic lab=a_we_c}
T {inv_1, complement one stage late} 2120 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2250 1100 0 0 {name=x33
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2210 1100 0 0 {name=l160 sig_type=std_logic lab=a_we_c}
C {lab_pin.sym} 2290 1100 0 0 {name=l161 sig_type=std_logic lab=web}
T {inv_4, four slot_drv inputs} 2320 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1800 1300 0 0 {name=x34
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1280 0 0 {name=l162 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1740 1320 0 0 {name=l163 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 1860 1300 0 0 {name=l164 sig_type=std_logic lab=a_wee}
T {and2_1, drives two inverters} 1870 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2050 1300 0 0 {name=x35
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1300 0 0 {name=l165 sig_type=std_logic lab=a_wee}
C {lab_pin.sym} 2090 1300 0 0 {name=l166 sig_type=std_logic lab=wee}
T {inv_4, four slot_drv inputs} 2120 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 1400 0 0 {name=x36
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1400 0 0 {name=l167 sig_type=std_logic lab=a_wee}
C {lab_pin.sym} 2090 1400 0 0 {name=l168 sig_type=std_logic lab=a_wee_c}
T {inv_1, complement one stage late} 2120 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2250 1400 0 0 {name=x37
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2210 1400 0 0 {name=l169 sig_type=std_logic lab=a_wee_c}
C {lab_pin.sym} 2290 1400 0 0 {name=l170 sig_type=std_logic lab=weeb}
T {inv_4, four slot_drv inputs} 2320 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 1600 0 0 {name=x38
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1580 0 0 {name=l171 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1740 1620 0 0 {name=l172 sig_type=std_logic lab=d7b}
C {lab_pin.sym} 1860 1600 0 0 {name=l173 sig_type=std_logic lab=a_rs}
T {nand2_1, drives two inverters} 1870 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2050 1600 0 0 {name=x39
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1600 0 0 {name=l174 sig_type=std_logic lab=a_rs}
C {lab_pin.sym} 2090 1600 0 0 {name=l175 sig_type=std_logic lab=rs}
T {inv_8, 0.3 pF of OTA reset switches} 2120 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2050 1700 0 0 {name=x40
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1700 0 0 {name=l176 sig_type=std_logic lab=a_rs}
C {lab_pin.sym} 2090 1700 0 0 {name=l177 sig_type=std_logic lab=a_rs_c}
T {inv_2, complement one stage late} 2120 1650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2250 1700 0 0 {name=x41
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2210 1700 0 0 {name=l178 sig_type=std_logic lab=a_rs_c}
C {lab_pin.sym} 2290 1700 0 0 {name=l179 sig_type=std_logic lab=rsb}
T {inv_8, 0.3 pF of OTA reset switches} 2320 1650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 1900 0 0 {name=x42
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1880 0 0 {name=l180 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1740 1920 0 0 {name=l181 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 1860 1900 0 0 {name=l182 sig_type=std_logic lab=a_strobe}
T {nand2_1, one inverter load} 1870 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2050 1900 0 0 {name=x43
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 1900 0 0 {name=l183 sig_type=std_logic lab=a_strobe}
C {lab_pin.sym} 2090 1900 0 0 {name=l184 sig_type=std_logic lab=strobe}
T {inv_4, 0.1 pF StrongARM clock} 2120 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 2100 0 0 {name=x44
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 2100 0 0 {name=l185 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1840 2100 0 0 {name=l186 sig_type=std_logic lab=a_seq}
T {inv_1, one inverter load} 1870 2050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2050 2100 0 0 {name=x45
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 2100 0 0 {name=l187 sig_type=std_logic lab=a_seq}
C {lab_pin.sym} 2090 2100 0 0 {name=l188 sig_type=std_logic lab=seq_clk}
T {inv_4, clock pins of slot_seq} 2120 2050 0 0 0.2 0.2 {}
