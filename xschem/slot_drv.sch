v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
slot_drv.sch    Slot-gated phases for one slot
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=slot}
C {ipin.sym} -400 30 0 0 {name=p2 lab=clear}
C {ipin.sym} -400 60 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 90 0 0 {name=p4 lab=p1e}
C {ipin.sym} -400 120 0 0 {name=p5 lab=p2}
C {ipin.sym} -400 150 0 0 {name=p6 lab=p2e}
C {ipin.sym} -400 180 0 0 {name=p7 lab=we}
C {ipin.sym} -400 210 0 0 {name=p8 lab=wee}
C {opin.sym} -400 240 0 0 {name=p9 lab=s_p1}
C {opin.sym} -400 270 0 0 {name=p10 lab=s_p1b}
C {opin.sym} -400 300 0 0 {name=p11 lab=s_p1e}
C {opin.sym} -400 330 0 0 {name=p12 lab=s_p2}
C {opin.sym} -400 360 0 0 {name=p13 lab=s_p2b}
C {opin.sym} -400 390 0 0 {name=p14 lab=s_p2e}
C {opin.sym} -400 420 0 0 {name=p15 lab=s_we}
C {opin.sym} -400 450 0 0 {name=p16 lab=s_web}
C {opin.sym} -400 480 0 0 {name=p17 lab=s_wee}
C {opin.sym} -400 510 0 0 {name=p18 lab=s_clr}
C {opin.sym} -400 540 0 0 {name=p19 lab=s_clrb}
C {iopin.sym} -400 570 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p21 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clear}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=clear_b}
T {inv_1, light load} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 150 0 0 {name=x2
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 130 0 0 {name=l3 sig_type=std_logic lab=slot}
C {lab_pin.sym} -60 170 0 0 {name=l4 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 60 150 0 0 {name=l5 sig_type=std_logic lab=enable}
T {and2_2, enable fans out to six gates} 70 100 0 0 0.2 0.2 {}
T {Gated phases, 0.5 pF of switch gates on each output} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 0 0 0 {name=x3
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -20 0 0 {name=l6 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 20 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=g_p1}
T {nand2_1, drives two buffers} 470 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 0 0 0 {name=x4
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 0 0 0 {name=l9 sig_type=std_logic lab=g_p1}
C {lab_pin.sym} 690 0 0 0 {name=l10 sig_type=std_logic lab=s_p1}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 650 100 0 0 {name=x5
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 100 0 0 {name=l11 sig_type=std_logic lab=g_p1}
C {lab_pin.sym} 690 100 0 0 {name=l12 sig_type=std_logic lab=s_p1b}
T {buf_4, complement for transmission gates} 720 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 200 0 0 {name=x6
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 180 0 0 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 220 0 0 {name=l14 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 460 200 0 0 {name=l15 sig_type=std_logic lab=g_p1e}
T {nand2_1, drives two buffers} 470 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 200 0 0 {name=x7
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 200 0 0 {name=l16 sig_type=std_logic lab=g_p1e}
C {lab_pin.sym} 690 200 0 0 {name=l17 sig_type=std_logic lab=s_p1e}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 400 0 0 {name=x8
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 380 0 0 {name=l18 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 420 0 0 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 400 0 0 {name=l20 sig_type=std_logic lab=g_p2}
T {nand2_1, drives two buffers} 470 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 400 0 0 {name=x9
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 400 0 0 {name=l21 sig_type=std_logic lab=g_p2}
C {lab_pin.sym} 690 400 0 0 {name=l22 sig_type=std_logic lab=s_p2}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 650 500 0 0 {name=x10
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 500 0 0 {name=l23 sig_type=std_logic lab=g_p2}
C {lab_pin.sym} 690 500 0 0 {name=l24 sig_type=std_logic lab=s_p2b}
T {buf_4, complement for transmission gates} 720 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 600 0 0 {name=x11
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l25 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 620 0 0 {name=l26 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 460 600 0 0 {name=l27 sig_type=std_logic lab=g_p2e}
T {nand2_1, drives two buffers} 470 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 600 0 0 {name=x12
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 600 0 0 {name=l28 sig_type=std_logic lab=g_p2e}
C {lab_pin.sym} 690 600 0 0 {name=l29 sig_type=std_logic lab=s_p2e}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 800 0 0 {name=x13
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 780 0 0 {name=l30 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 820 0 0 {name=l31 sig_type=std_logic lab=we}
C {lab_pin.sym} 460 800 0 0 {name=l32 sig_type=std_logic lab=g_we}
T {nand2_1, drives two buffers} 470 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 800 0 0 {name=x14
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 800 0 0 {name=l33 sig_type=std_logic lab=g_we}
C {lab_pin.sym} 690 800 0 0 {name=l34 sig_type=std_logic lab=s_we}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 650 900 0 0 {name=x15
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 900 0 0 {name=l35 sig_type=std_logic lab=g_we}
C {lab_pin.sym} 690 900 0 0 {name=l36 sig_type=std_logic lab=s_web}
T {buf_4, complement for transmission gates} 720 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 1000 0 0 {name=x16
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 980 0 0 {name=l37 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 1020 0 0 {name=l38 sig_type=std_logic lab=wee}
C {lab_pin.sym} 460 1000 0 0 {name=l39 sig_type=std_logic lab=g_wee}
T {nand2_1, drives two buffers} 470 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 1000 0 0 {name=x17
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1000 0 0 {name=l40 sig_type=std_logic lab=g_wee}
C {lab_pin.sym} 690 1000 0 0 {name=l41 sig_type=std_logic lab=s_wee}
T {inv_4, 0.5 pF in 1.2 ns at ss_cold} 720 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 1300 0 0 {name=x18
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1300 0 0 {name=l42 sig_type=std_logic lab=clear}
C {lab_pin.sym} 440 1300 0 0 {name=l43 sig_type=std_logic lab=s_clr}
T {buf_4, 0.5 pF of reset switches} 470 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 1450 0 0 {name=x19
VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1450 0 0 {name=l44 sig_type=std_logic lab=clear}
C {lab_pin.sym} 440 1450 0 0 {name=l45 sig_type=std_logic lab=s_clrb}
T {inv_4, 0.5 pF of reset switches} 470 1400 0 0 0.2 0.2 {}
