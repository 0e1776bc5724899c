v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair} -90 0 0 0 0.5 0.5 {}
T {256u gives a loop gain of 1.7 to 3.0 over the
tail codes and channels, from the rise rates at typical;
each device is two instances of 128u (64 fingers of 2u),
drawn A B / B A} -90 40 0 0 0.3 0.3 {}
T {quench switch} 550 0 0 0 0.5 0.5 {}
T {pmos because both tank nodes sit at vdd, 2 x
440 ohm and its 230 ohm put 1.1 kohm across
the tank} 550 40 0 0 0.3 0.3 {}
T {kick} -90 570 0 0 0.5 0.5 {}
T {18 fF, driven by edges under 50 ps from their
own inverters} -90 610 0 0 0.3 0.3 {}
T {antenna coupling} 550 570 0 0 0.5 0.5 {}
T {0.25 pF a leg keeps the antenna load near
1.4 kohm across the tank at 3494.4 MHz} 550 610 0 0 0.3 0.3 {}
N -40 220 -20 220 {lab=TN}
N 20 170 20 190 {lab=TP}
N 20 250 20 270 {lab=TAIL}
N 20 220 80 220 {lab=VSS}
N 240 220 260 220 {lab=TP}
N 300 170 300 190 {lab=TN}
N 300 250 300 270 {lab=TAIL}
N 300 220 360 220 {lab=VSS}
N -40 400 -20 400 {lab=TN}
N 20 350 20 370 {lab=TP}
N 20 430 20 450 {lab=TAIL}
N 20 400 80 400 {lab=VSS}
N 240 400 260 400 {lab=TP}
N 300 350 300 370 {lab=TN}
N 300 430 300 450 {lab=TAIL}
N 300 400 360 400 {lab=VSS}
N 640 170 640 190 {lab=TP}
N 640 250 640 270 {lab=XA}
N 880 220 900 220 {lab=A}
N 940 170 940 190 {lab=XB}
N 940 250 940 270 {lab=XA}
N 940 220 1000 220 {lab=VDD}
N 1200 170 1200 190 {lab=XB}
N 1200 250 1200 270 {lab=TN}
N 0 720 0 740 {lab=TP}
N 0 800 0 820 {lab=K}
N 280 720 280 740 {lab=TN}
N 280 800 280 820 {lab=KB}
N 640 720 640 740 {lab=TP}
N 640 800 640 820 {lab=OUTP}
N 920 720 920 740 {lab=TN}
N 920 800 920 820 {lab=OUTN}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -500 80 0 0 {name=p3 lab=TAIL}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=A}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=K}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=KB}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} -500 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -500 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1A
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 220 0 0 {name=l1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 20 170 2 0 {name=l2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 270 2 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 220 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 0 {name=M2A
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 220 0 0 {name=l5 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 300 170 2 0 {name=l6 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 300 270 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 360 220 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=R1
w=1u
l=1.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 640 170 2 0 {name=l9 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 640 270 2 0 {name=l10 sig_type=std_logic lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 220 0 0 {name=SW1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 220 0 0 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 940 170 2 0 {name=l12 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 940 270 2 0 {name=l13 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1000 220 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 220 0 0 {name=R2
w=1u
l=1.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 170 2 0 {name=l15 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1200 270 2 0 {name=l16 sig_type=std_logic lab=TN}
C {sg13g2_pr/cap_cmim.sym} 0 770 0 0 {name=CK1
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 720 2 0 {name=l17 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 820 2 0 {name=l18 sig_type=std_logic lab=K}
C {sg13g2_pr/cap_cmim.sym} 280 770 0 0 {name=CK2
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 720 2 0 {name=l19 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 820 2 0 {name=l20 sig_type=std_logic lab=KB}
C {sg13g2_pr/cap_cmim.sym} 640 770 0 0 {name=CC1
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 720 2 0 {name=l21 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 640 820 2 0 {name=l22 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 920 770 0 0 {name=CC2
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 720 2 0 {name=l23 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 920 820 2 0 {name=l24 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1B
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 400 0 0 {name=lm1b0 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 20 350 2 0 {name=lm1b1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 450 2 0 {name=lm1b2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 400 2 0 {name=lm1b3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=M2B
l=0.13u
w=128u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 400 0 0 {name=lm2b0 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 300 350 2 0 {name=lm2b1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 300 450 2 0 {name=lm2b2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 360 400 2 0 {name=lm2b3 sig_type=std_logic lab=VSS}
