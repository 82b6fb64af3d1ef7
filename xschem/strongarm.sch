v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
strongarm.sch    StrongARM comparator with SR latch
----------------------------------------------------------------------------} -600 -700 0 0 0.3 0.3 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=strobe}
C {opin.sym} -600 -410 0 0 {name=p4 lab=q}
C {opin.sym} -600 -380 0 0 {name=p5 lab=qb}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vss}
T {Pre-discharge and hold} -600 -240 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -500 -150 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -540 -150 0 0 {name=l1 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -460 -150 0 0 {name=l2 sig_type=std_logic lab=strobeb}
T {inv_2 so the tail and the resets switch within 1 ns} -560 -110 0 0 0.2 0.2 {}
T {Tail and input pair} 0 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP0
l=0.13u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -630 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l5 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 20 -600 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {6u/0.13u, 2 fingers. Tail on while strobe is high} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=MP1
l=1u
w=16u
ng=4
m=1
ad=3.04p
as=4.24p
pd=17.52u
ps=26.12u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -180 -420 0 0 {name=l7 sig_type=std_logic lab=xa}
C {lab_pin.sym} -180 -480 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 -450 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -450 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {16u/1u, 4 fingers. 16 um2 holds the pair's share of the offset near 0.8 mV sigma} -140 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MP2
l=1u
w=16u
ng=4
m=1
ad=3.04p
as=4.24p
pd=17.52u
ps=26.12u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 -420 0 0 {name=l11 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 -480 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -450 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -450 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {16u/1u, 4 fingers. Matched to MP1} 260 -470 0 0 0.2 0.2 {}
T {Cross-coupled pairs} 0 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MP3
l=0.5u
w=4u
ng=2
m=1
ad=0.76p
as=1.36p
pd=4.76u
ps=9.36u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -180 -220 0 0 {name=l15 sig_type=std_logic lab=oa}
C {lab_pin.sym} -180 -280 0 0 {name=l16 sig_type=std_logic lab=xa}
C {lab_pin.sym} -220 -250 0 0 {name=l17 sig_type=std_logic lab=ob}
C {lab_pin.sym} -180 -250 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {4u/0.5u, 2 fingers. Long for matching, 2 um2} -140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MP4
l=0.5u
w=4u
ng=2
m=1
ad=0.76p
as=1.36p
pd=4.76u
ps=9.36u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 -220 0 0 {name=l19 sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 -280 0 0 {name=l20 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 -250 0 0 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 -250 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {4u/0.5u, 2 fingers. Matched to MP3} 260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=MN1
l=1u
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
C {lab_pin.sym} -180 -80 0 0 {name=l23 sig_type=std_logic lab=oa}
C {lab_pin.sym} -180 -20 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -50 0 0 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} -180 -50 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2u/1u. Latch offset divided by the integration gain} -140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MN2
l=1u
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
C {lab_pin.sym} 220 -80 0 0 {name=l27 sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 -20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -50 0 0 {name=l29 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 -50 0 0 {name=l30 sig_type=std_logic lab=vss}
T {2u/1u. Matched to MN1} 260 -70 0 0 0.2 0.2 {}
T {Resets to vss while strobe is low} 0 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -280 120 0 0 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} -280 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 150 0 0 {name=l33 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} -280 150 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1u/0.13u, resets xa} -240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -80 120 0 0 {name=l35 sig_type=std_logic lab=oa}
C {lab_pin.sym} -80 180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 150 0 0 {name=l37 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} -80 150 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1u/0.13u, resets oa} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 120 120 0 0 {name=l39 sig_type=std_logic lab=ob}
C {lab_pin.sym} 120 180 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 150 0 0 {name=l41 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 120 150 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1u/0.13u, resets ob} 160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN6
l=0.13u
w=1u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 320 120 0 0 {name=l43 sig_type=std_logic lab=xb}
C {lab_pin.sym} 320 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l45 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 320 150 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1u/0.13u, resets xb} 360 130 0 0 0.2 0.2 {}
T {Wire loads} 500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 -600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l47 sig_type=std_logic lab=oa}
C {lab_pin.sym} 500 -570 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l49 sig_type=std_logic lab=ob}
C {lab_pin.sym} 600 -570 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -630 0 0 {name=l51 sig_type=std_logic lab=xa}
C {lab_pin.sym} 700 -570 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l53 sig_type=std_logic lab=xb}
C {lab_pin.sym} 800 -570 0 0 {name=l54 sig_type=std_logic lab=vss}
T {SR latch. oa and ob rest low, so both NOR inputs hold; ob high sets q} 600 -300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 -220 0 0 {name=l55 sig_type=std_logic lab=oa}
C {lab_pin.sym} 640 -180 0 0 {name=l56 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 -200 0 0 {name=l57 sig_type=std_logic lab=q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 -50 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 -70 0 0 {name=l58 sig_type=std_logic lab=ob}
C {lab_pin.sym} 640 -30 0 0 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 -50 0 0 {name=l60 sig_type=std_logic lab=qb}
