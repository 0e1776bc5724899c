v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand} -90 0 0 0 0.5 0.5 {}
T {stacked nmos doubled to match the pmos pull-up} -90 40 0 0 0.3 0.3 {}
T {pulse enable driver} 550 0 0 0 0.5 0.5 {}
T {A carries about 0.2 pF of switch gates, edges
near 80 ps, which the tail does not need sharper} 550 40 0 0 0.3 0.3 {}
T {kick drive} -90 760 0 0 0.5 0.5 {}
T {three stages to K, and a transmission gate plus
two stages to KB, the gate matching the first
inverter, give edges near 45 ps at ss, 1.08 V and 0 C
with under 5 ps of skew} -90 800 0 0 0.3 0.3 {}
N -40 200 -20 200 {lab=DATA}
N 20 150 20 170 {lab=VDD}
N 20 230 20 250 {lab=Y}
N 20 200 80 200 {lab=VDD}
N 240 200 260 200 {lab=PCLK}
N 300 150 300 170 {lab=VDD}
N 300 230 300 250 {lab=Y}
N 300 200 360 200 {lab=VDD}
N -40 380 -20 380 {lab=DATA}
N 20 330 20 350 {lab=Y}
N 20 410 20 430 {lab=NS}
N 20 380 80 380 {lab=VSS}
N -40 560 -20 560 {lab=PCLK}
N 20 510 20 530 {lab=NS}
N 20 590 20 610 {lab=VSS}
N 20 560 80 560 {lab=VSS}
N 600 200 620 200 {lab=Y}
N 660 150 660 170 {lab=VDD}
N 660 230 660 250 {lab=A}
N 660 200 720 200 {lab=VDD}
N 880 200 900 200 {lab=A}
N 940 150 940 170 {lab=VDD}
N 940 230 940 250 {lab=B}
N 940 200 1000 200 {lab=VDD}
N 600 380 620 380 {lab=Y}
N 660 330 660 350 {lab=A}
N 660 410 660 430 {lab=VSS}
N 660 380 720 380 {lab=VSS}
N 880 380 900 380 {lab=A}
N 940 330 940 350 {lab=B}
N 940 410 940 430 {lab=VSS}
N 940 380 1000 380 {lab=VSS}
N -40 980 -20 980 {lab=VSS}
N 20 930 20 950 {lab=Y}
N 20 1010 20 1030 {lab=YD}
N 20 980 80 980 {lab=VDD}
N 240 980 260 980 {lab=YD}
N 300 930 300 950 {lab=VDD}
N 300 1010 300 1030 {lab=YE}
N 300 980 360 980 {lab=VDD}
N 520 980 540 980 {lab=Y}
N 580 930 580 950 {lab=VDD}
N 580 1010 580 1030 {lab=YA}
N 580 980 640 980 {lab=VDD}
N 800 980 820 980 {lab=YB}
N 860 930 860 950 {lab=VDD}
N 860 1010 860 1030 {lab=K}
N 860 980 920 980 {lab=VDD}
N -40 1160 -20 1160 {lab=VDD}
N 20 1110 20 1130 {lab=YD}
N 20 1190 20 1210 {lab=Y}
N 20 1160 80 1160 {lab=VSS}
N 240 1160 260 1160 {lab=YD}
N 300 1110 300 1130 {lab=YE}
N 300 1190 300 1210 {lab=VSS}
N 300 1160 360 1160 {lab=VSS}
N 520 1160 540 1160 {lab=Y}
N 580 1110 580 1130 {lab=YA}
N 580 1190 580 1210 {lab=VSS}
N 580 1160 640 1160 {lab=VSS}
N 800 1160 820 1160 {lab=YB}
N 860 1110 860 1130 {lab=K}
N 860 1190 860 1210 {lab=VSS}
N 860 1160 920 1160 {lab=VSS}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=DATA}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=PCLK}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=A}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=B}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=K}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=KB}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 200 0 0 {name=l1 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 20 150 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 250 2 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=MP2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=PCLK}
C {devices/lab_pin.sym} 300 150 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 250 2 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MN1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 380 0 0 {name=l9 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 20 330 2 0 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 80 380 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 560 0 0 {name=l13 sig_type=std_logic lab=PCLK}
C {devices/lab_pin.sym} 20 510 2 0 {name=l14 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 20 610 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 560 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MP3
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 200 0 0 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 150 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 250 2 0 {name=l19 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 0 {name=MP4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 200 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 940 150 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 250 2 0 {name=l23 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1000 200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 380 0 0 {name=MN3
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 380 0 0 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 330 2 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 660 430 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 380 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 380 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 940 330 2 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 940 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 380 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MP5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 980 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 930 2 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l35 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 80 980 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 980 0 0 {name=MP6
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 980 0 0 {name=l37 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 300 930 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1030 2 0 {name=l39 sig_type=std_logic lab=YE}
C {devices/lab_pin.sym} 360 980 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 980 0 0 {name=MP7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 980 0 0 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 930 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1030 2 0 {name=l43 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 640 980 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 980 0 0 {name=MP8
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 980 0 0 {name=l45 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 860 930 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1030 2 0 {name=l47 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 920 980 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 1160 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1110 2 0 {name=l50 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 20 1210 2 0 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 1160 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1160 0 0 {name=MN6
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l53 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 300 1110 2 0 {name=l54 sig_type=std_logic lab=YE}
C {devices/lab_pin.sym} 300 1210 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 1160 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1160 0 0 {name=MN7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l57 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 1110 2 0 {name=l58 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 580 1210 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1160 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=MN8
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l61 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 860 1110 2 0 {name=l62 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 860 1210 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1160 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 1080 980 1100 980 {lab=YA}
N 1140 930 1140 950 {lab=VDD}
N 1140 1010 1140 1030 {lab=YB}
N 1140 980 1200 980 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 980 0 0 {name=MP9
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l65 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1140 930 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 1030 2 0 {name=l67 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1200 980 2 0 {name=l68 sig_type=std_logic lab=VDD}
N 1080 1160 1100 1160 {lab=YA}
N 1140 1110 1140 1130 {lab=YB}
N 1140 1190 1140 1210 {lab=VSS}
N 1140 1160 1200 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1160 0 0 {name=MN9
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l69 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1140 1110 2 0 {name=l70 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1140 1210 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1160 2 0 {name=l72 sig_type=std_logic lab=VSS}
N 1360 980 1380 980 {lab=YE}
N 1420 930 1420 950 {lab=VDD}
N 1420 1010 1420 1030 {lab=KB}
N 1420 980 1480 980 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=MP10
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l73 sig_type=std_logic lab=YE}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1030 2 0 {name=l75 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 1480 980 2 0 {name=l76 sig_type=std_logic lab=VDD}
N 1360 1160 1380 1160 {lab=YE}
N 1420 1110 1420 1130 {lab=KB}
N 1420 1190 1420 1210 {lab=VSS}
N 1420 1160 1480 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1160 0 0 {name=MN10
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1160 0 0 {name=l77 sig_type=std_logic lab=YE}
C {devices/lab_pin.sym} 1420 1110 2 0 {name=l78 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 1420 1210 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1160 2 0 {name=l80 sig_type=std_logic lab=VSS}
