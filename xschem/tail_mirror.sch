v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference} -90 0 0 0 0.5 0.5 {}
T {0.5u fingers as in the legs} -90 40 0 0 0.3 0.3 {}
T {bias decoupling} 430 0 0 0 0.5 0.5 {}
T {4 pF holds the leg gates and settles within
the wake-up time, 73 fF from B cancels the
channel charge the legs release at turn-on} 430 40 0 0 0.3 0.3 {}
T {base leg, 200 x 10 uA
SW2 sits at the drain, so an idle leg stays
in triode at 0 V and every pulse starts alike} 1070 0 0 0 0.5 0.5 {}
T {tail code legs, 40 and 80 x 10 uA} 1490 0 0 0 0.5 0.5 {}
T {code inverters} -90 600 0 0 0.5 0.5 {}
T {leg switch drivers, nor of B and the inverted code} 550 600 0 0 0.5 0.5 {}
T {channel legs, 40 on CB0 and 80 more on CB1
so each channel's four TAIL codes sit on its own
span: 200 to 320, 240 to 360, 320 to 440 x 10 uA
the CB switch is static and sits towards the tail,
so an idle leg still rests at 0 V} 2100 -40 0 0 0.3 0.3 {}
N -40 220 -20 220 {lab=IBIAS}
N 20 170 20 190 {lab=IBIAS}
N 20 250 20 270 {lab=VSS}
N 20 220 80 220 {lab=VSS}
N 520 170 520 190 {lab=IBIAS}
N 520 250 520 270 {lab=VSS}
N 800 170 800 190 {lab=B}
N 800 250 800 270 {lab=IBIAS}
N 1120 220 1140 220 {lab=IBIAS}
N 1180 170 1180 190 {lab=S0}
N 1180 250 1180 270 {lab=VSS}
N 1180 220 1240 220 {lab=VSS}
N 1120 400 1140 400 {lab=A}
N 1180 350 1180 370 {lab=TAIL}
N 1180 430 1180 450 {lab=S0}
N 1180 400 1240 400 {lab=VSS}
N 1540 220 1560 220 {lab=IBIAS}
N 1600 170 1600 190 {lab=S1}
N 1600 250 1600 270 {lab=VSS}
N 1600 220 1660 220 {lab=VSS}
N 1820 220 1840 220 {lab=IBIAS}
N 1880 170 1880 190 {lab=S2}
N 1880 250 1880 270 {lab=VSS}
N 1880 220 1940 220 {lab=VSS}
N 1540 400 1560 400 {lab=G1}
N 1600 350 1600 370 {lab=TAIL}
N 1600 430 1600 450 {lab=S1}
N 1600 400 1660 400 {lab=VSS}
N 1820 400 1840 400 {lab=G2}
N 1880 350 1880 370 {lab=TAIL}
N 1880 430 1880 450 {lab=S2}
N 1880 400 1940 400 {lab=VSS}
N -40 740 -20 740 {lab=TE0}
N 20 690 20 710 {lab=VDD}
N 20 770 20 790 {lab=T0B}
N 20 740 80 740 {lab=VDD}
N 240 740 260 740 {lab=TE1}
N 300 690 300 710 {lab=VDD}
N 300 770 300 790 {lab=T1B}
N 300 740 360 740 {lab=VDD}
N -40 920 -20 920 {lab=TE0}
N 20 870 20 890 {lab=T0B}
N 20 950 20 970 {lab=VSS}
N 20 920 80 920 {lab=VSS}
N 240 920 260 920 {lab=TE1}
N 300 870 300 890 {lab=T1B}
N 300 950 300 970 {lab=VSS}
N 300 920 360 920 {lab=VSS}
N 600 740 620 740 {lab=B}
N 660 690 660 710 {lab=VDD}
N 660 770 660 790 {lab=N1}
N 660 740 720 740 {lab=VDD}
N 1160 740 1180 740 {lab=B}
N 1220 690 1220 710 {lab=VDD}
N 1220 770 1220 790 {lab=N2}
N 1220 740 1280 740 {lab=VDD}
N 600 920 620 920 {lab=T0B}
N 660 870 660 890 {lab=N1}
N 660 950 660 970 {lab=G1}
N 660 920 720 920 {lab=VDD}
N 1160 920 1180 920 {lab=T1B}
N 1220 870 1220 890 {lab=N2}
N 1220 950 1220 970 {lab=G2}
N 1220 920 1280 920 {lab=VDD}
N 600 1100 620 1100 {lab=B}
N 660 1050 660 1070 {lab=G1}
N 660 1130 660 1150 {lab=VSS}
N 660 1100 720 1100 {lab=VSS}
N 880 1100 900 1100 {lab=T0B}
N 940 1050 940 1070 {lab=G1}
N 940 1130 940 1150 {lab=VSS}
N 940 1100 1000 1100 {lab=VSS}
N 1160 1100 1180 1100 {lab=B}
N 1220 1050 1220 1070 {lab=G2}
N 1220 1130 1220 1150 {lab=VSS}
N 1220 1100 1280 1100 {lab=VSS}
N 1440 1100 1460 1100 {lab=T1B}
N 1500 1050 1500 1070 {lab=G2}
N 1500 1130 1500 1150 {lab=VSS}
N 1500 1100 1560 1100 {lab=VSS}
N 2120 220 2140 220 {lab=IBIAS}
N 2180 170 2180 190 {lab=SC0}
N 2180 250 2180 270 {lab=VSS}
N 2180 220 2240 220 {lab=VSS}
N 2120 400 2140 400 {lab=A}
N 2180 350 2180 370 {lab=XC0}
N 2180 430 2180 450 {lab=SC0}
N 2180 400 2240 400 {lab=VSS}
N 2120 580 2140 580 {lab=CB0}
N 2180 530 2180 550 {lab=TAIL}
N 2180 610 2180 630 {lab=XC0}
N 2180 580 2240 580 {lab=VSS}
N 2400 220 2420 220 {lab=IBIAS}
N 2460 170 2460 190 {lab=SC1}
N 2460 250 2460 270 {lab=VSS}
N 2460 220 2520 220 {lab=VSS}
N 2400 400 2420 400 {lab=A}
N 2460 350 2460 370 {lab=XC1}
N 2460 430 2460 450 {lab=SC1}
N 2460 400 2520 400 {lab=VSS}
N 2400 580 2420 580 {lab=CB1}
N 2460 530 2460 550 {lab=TAIL}
N 2460 610 2460 630 {lab=XC1}
N 2460 580 2520 580 {lab=VSS}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=TAIL}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=TE1}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=TE0}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MR
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 220 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 270 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 220 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CB
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 2 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 520 270 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=CA
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 2 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 270 2 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 220 0 0 {name=ML0
l=0.5u
w=100u
ng=200
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1180 170 2 0 {name=l14 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 1180 270 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 220 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MS0
l=0.13u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 350 2 0 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 450 2 0 {name=l19 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 1240 400 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 220 0 0 {name=ML1
l=0.5u
w=20u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1600 170 2 0 {name=l22 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 220 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 220 0 0 {name=ML2
l=0.5u
w=40u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1880 170 2 0 {name=l26 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1880 270 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 220 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 400 0 0 {name=MS1
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l29 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1600 350 2 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1600 450 2 0 {name=l31 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1660 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 400 0 0 {name=MS2
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l33 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1880 350 2 0 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1880 450 2 0 {name=l35 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1940 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MP10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 740 0 0 {name=l37 sig_type=std_logic lab=TE0}
C {devices/lab_pin.sym} 20 690 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 790 2 0 {name=l39 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 80 740 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 740 0 0 {name=MP11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 740 0 0 {name=l41 sig_type=std_logic lab=TE1}
C {devices/lab_pin.sym} 300 690 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 790 2 0 {name=l43 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 360 740 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 920 0 0 {name=l45 sig_type=std_logic lab=TE0}
C {devices/lab_pin.sym} 20 870 2 0 {name=l46 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 20 970 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 920 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 920 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 920 0 0 {name=l49 sig_type=std_logic lab=TE1}
C {devices/lab_pin.sym} 300 870 2 0 {name=l50 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 300 970 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 920 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 740 0 0 {name=MP12
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 740 0 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 660 690 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 790 2 0 {name=l55 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 740 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=MP14
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 690 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 790 2 0 {name=l59 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1280 740 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 920 0 0 {name=MP13
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 920 0 0 {name=l61 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 660 870 2 0 {name=l62 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 660 970 2 0 {name=l63 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 720 920 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=MP15
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l65 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l66 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l67 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1280 920 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 660 1050 2 0 {name=l70 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 660 1150 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1100 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1100 0 0 {name=MN13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l73 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 940 1050 2 0 {name=l74 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 940 1150 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1100 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MN14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l77 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 1050 2 0 {name=l78 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1220 1150 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1100 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1100 0 0 {name=MN15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l81 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1500 1050 2 0 {name=l82 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1500 1150 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 1100 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=CB1}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=CB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 220 0 0 {name=MLC0
l=0.5u
w=20u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l201 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2180 170 2 0 {name=l202 sig_type=std_logic lab=SC0}
C {devices/lab_pin.sym} 2180 270 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 220 2 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MSC0
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l205 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2180 350 2 0 {name=l206 sig_type=std_logic lab=XC0}
C {devices/lab_pin.sym} 2180 450 2 0 {name=l207 sig_type=std_logic lab=SC0}
C {devices/lab_pin.sym} 2240 400 2 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 580 0 0 {name=MCB0
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 580 0 0 {name=l209 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 2180 530 2 0 {name=l210 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2180 630 2 0 {name=l211 sig_type=std_logic lab=XC0}
C {devices/lab_pin.sym} 2240 580 2 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 220 0 0 {name=MLC1
l=0.5u
w=40u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l213 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2460 170 2 0 {name=l214 sig_type=std_logic lab=SC1}
C {devices/lab_pin.sym} 2460 270 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 220 2 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 400 0 0 {name=MSC1
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 400 0 0 {name=l217 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2460 350 2 0 {name=l218 sig_type=std_logic lab=XC1}
C {devices/lab_pin.sym} 2460 450 2 0 {name=l219 sig_type=std_logic lab=SC1}
C {devices/lab_pin.sym} 2520 400 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 580 0 0 {name=MCB1
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 580 0 0 {name=l221 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 2460 530 2 0 {name=l222 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2460 630 2 0 {name=l223 sig_type=std_logic lab=XC1}
C {devices/lab_pin.sym} 2520 580 2 0 {name=l224 sig_type=std_logic lab=VSS}
