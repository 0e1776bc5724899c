v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed} -90 0 0 0 0.5 0.5 {}
T {fixed and coarse sizes from the extracted core,
centring the slow and fast trims of each channel
near fine code 3.5} -90 40 0 0 0.3 0.3 {}
T {coarse} -90 400 0 0 0.5 0.5 {}
T {each switched pair is two cap_cmim in series
through an nmos, pulled to vss when on and to
vdd when off
coarse switches sized for a switch q near 40} -90 440 0 0 0.3 0.3 {}
T {fine bank 1} -90 1020 0 0 0.5 0.5 {}
T {lsb near 1.2 % of frequency on each channel,
switch q near 20} -90 1060 0 0 0.3 0.3 {}
T {fine bank 2} -90 1780 0 0 0.5 0.5 {}
T {fine bank 3} -90 2480 0 0 0.5 0.5 {}
N 0 150 0 170 {lab=TP}
N 0 230 0 250 {lab=TN}
N 0 590 0 610 {lab=TP}
N 0 670 0 690 {lab=C0P}
N 280 590 280 610 {lab=TN}
N 280 670 280 690 {lab=C0N}
N 520 640 540 640 {lab=CB0}
N 580 590 580 610 {lab=C0P}
N 580 670 580 690 {lab=C0N}
N 580 640 640 640 {lab=VSS}
N 800 640 820 640 {lab=CB0}
N 860 590 860 610 {lab=C0P}
N 860 670 860 690 {lab=VSS}
N 860 640 920 640 {lab=VSS}
N 1080 640 1100 640 {lab=CB0}
N 1140 590 1140 610 {lab=C0N}
N 1140 670 1140 690 {lab=VSS}
N 1140 640 1200 640 {lab=VSS}
N 1360 640 1380 640 {lab=CB0}
N 1420 590 1420 610 {lab=VDD}
N 1420 670 1420 690 {lab=C0P}
N 1420 640 1480 640 {lab=VDD}
N 1640 640 1660 640 {lab=CB0}
N 1700 590 1700 610 {lab=VDD}
N 1700 670 1700 690 {lab=C0N}
N 1700 640 1760 640 {lab=VDD}
N 0 770 0 790 {lab=TP}
N 0 850 0 870 {lab=C1P}
N 280 770 280 790 {lab=TN}
N 280 850 280 870 {lab=C1N}
N 520 820 540 820 {lab=CB1}
N 580 770 580 790 {lab=C1P}
N 580 850 580 870 {lab=C1N}
N 580 820 640 820 {lab=VSS}
N 800 820 820 820 {lab=CB1}
N 860 770 860 790 {lab=C1P}
N 860 850 860 870 {lab=VSS}
N 860 820 920 820 {lab=VSS}
N 1080 820 1100 820 {lab=CB1}
N 1140 770 1140 790 {lab=C1N}
N 1140 850 1140 870 {lab=VSS}
N 1140 820 1200 820 {lab=VSS}
N 1360 820 1380 820 {lab=CB1}
N 1420 770 1420 790 {lab=VDD}
N 1420 850 1420 870 {lab=C1P}
N 1420 820 1480 820 {lab=VDD}
N 1640 820 1660 820 {lab=CB1}
N 1700 770 1700 790 {lab=VDD}
N 1700 850 1700 870 {lab=C1N}
N 1700 820 1760 820 {lab=VDD}
N 0 1170 0 1190 {lab=TP}
N 0 1250 0 1270 {lab=F0P}
N 280 1170 280 1190 {lab=TN}
N 280 1250 280 1270 {lab=F0N}
N 520 1220 540 1220 {lab=FE0}
N 580 1170 580 1190 {lab=F0P}
N 580 1250 580 1270 {lab=F0N}
N 580 1220 640 1220 {lab=VSS}
N 800 1220 820 1220 {lab=FE0}
N 860 1170 860 1190 {lab=F0P}
N 860 1250 860 1270 {lab=VSS}
N 860 1220 920 1220 {lab=VSS}
N 1080 1220 1100 1220 {lab=FE0}
N 1140 1170 1140 1190 {lab=F0N}
N 1140 1250 1140 1270 {lab=VSS}
N 1140 1220 1200 1220 {lab=VSS}
N 1360 1220 1380 1220 {lab=FE0}
N 1420 1170 1420 1190 {lab=VDD}
N 1420 1250 1420 1270 {lab=F0P}
N 1420 1220 1480 1220 {lab=VDD}
N 1640 1220 1660 1220 {lab=FE0}
N 1700 1170 1700 1190 {lab=VDD}
N 1700 1250 1700 1270 {lab=F0N}
N 1700 1220 1760 1220 {lab=VDD}
N 0 1350 0 1370 {lab=TP}
N 0 1430 0 1450 {lab=F1P}
N 280 1350 280 1370 {lab=TN}
N 280 1430 280 1450 {lab=F1N}
N 520 1400 540 1400 {lab=FE1}
N 580 1350 580 1370 {lab=F1P}
N 580 1430 580 1450 {lab=F1N}
N 580 1400 640 1400 {lab=VSS}
N 800 1400 820 1400 {lab=FE1}
N 860 1350 860 1370 {lab=F1P}
N 860 1430 860 1450 {lab=VSS}
N 860 1400 920 1400 {lab=VSS}
N 1080 1400 1100 1400 {lab=FE1}
N 1140 1350 1140 1370 {lab=F1N}
N 1140 1430 1140 1450 {lab=VSS}
N 1140 1400 1200 1400 {lab=VSS}
N 1360 1400 1380 1400 {lab=FE1}
N 1420 1350 1420 1370 {lab=VDD}
N 1420 1430 1420 1450 {lab=F1P}
N 1420 1400 1480 1400 {lab=VDD}
N 1640 1400 1660 1400 {lab=FE1}
N 1700 1350 1700 1370 {lab=VDD}
N 1700 1430 1700 1450 {lab=F1N}
N 1700 1400 1760 1400 {lab=VDD}
N 0 1530 0 1550 {lab=TP}
N 0 1610 0 1630 {lab=F2P}
N 280 1530 280 1550 {lab=TN}
N 280 1610 280 1630 {lab=F2N}
N 520 1580 540 1580 {lab=FE2}
N 580 1530 580 1550 {lab=F2P}
N 580 1610 580 1630 {lab=F2N}
N 580 1580 640 1580 {lab=VSS}
N 800 1580 820 1580 {lab=FE2}
N 860 1530 860 1550 {lab=F2P}
N 860 1610 860 1630 {lab=VSS}
N 860 1580 920 1580 {lab=VSS}
N 1080 1580 1100 1580 {lab=FE2}
N 1140 1530 1140 1550 {lab=F2N}
N 1140 1610 1140 1630 {lab=VSS}
N 1140 1580 1200 1580 {lab=VSS}
N 1360 1580 1380 1580 {lab=FE2}
N 1420 1530 1420 1550 {lab=VDD}
N 1420 1610 1420 1630 {lab=F2P}
N 1420 1580 1480 1580 {lab=VDD}
N 1640 1580 1660 1580 {lab=FE2}
N 1700 1530 1700 1550 {lab=VDD}
N 1700 1610 1700 1630 {lab=F2N}
N 1700 1580 1760 1580 {lab=VDD}
N 0 1870 0 1890 {lab=TP}
N 0 1950 0 1970 {lab=F3P}
N 280 1870 280 1890 {lab=TN}
N 280 1950 280 1970 {lab=F3N}
N 520 1920 540 1920 {lab=FE3}
N 580 1870 580 1890 {lab=F3P}
N 580 1950 580 1970 {lab=F3N}
N 580 1920 640 1920 {lab=VSS}
N 800 1920 820 1920 {lab=FE3}
N 860 1870 860 1890 {lab=F3P}
N 860 1950 860 1970 {lab=VSS}
N 860 1920 920 1920 {lab=VSS}
N 1080 1920 1100 1920 {lab=FE3}
N 1140 1870 1140 1890 {lab=F3N}
N 1140 1950 1140 1970 {lab=VSS}
N 1140 1920 1200 1920 {lab=VSS}
N 1360 1920 1380 1920 {lab=FE3}
N 1420 1870 1420 1890 {lab=VDD}
N 1420 1950 1420 1970 {lab=F3P}
N 1420 1920 1480 1920 {lab=VDD}
N 1640 1920 1660 1920 {lab=FE3}
N 1700 1870 1700 1890 {lab=VDD}
N 1700 1950 1700 1970 {lab=F3N}
N 1700 1920 1760 1920 {lab=VDD}
N 0 2050 0 2070 {lab=TP}
N 0 2130 0 2150 {lab=F4P}
N 280 2050 280 2070 {lab=TN}
N 280 2130 280 2150 {lab=F4N}
N 520 2100 540 2100 {lab=FE4}
N 580 2050 580 2070 {lab=F4P}
N 580 2130 580 2150 {lab=F4N}
N 580 2100 640 2100 {lab=VSS}
N 800 2100 820 2100 {lab=FE4}
N 860 2050 860 2070 {lab=F4P}
N 860 2130 860 2150 {lab=VSS}
N 860 2100 920 2100 {lab=VSS}
N 1080 2100 1100 2100 {lab=FE4}
N 1140 2050 1140 2070 {lab=F4N}
N 1140 2130 1140 2150 {lab=VSS}
N 1140 2100 1200 2100 {lab=VSS}
N 1360 2100 1380 2100 {lab=FE4}
N 1420 2050 1420 2070 {lab=VDD}
N 1420 2130 1420 2150 {lab=F4P}
N 1420 2100 1480 2100 {lab=VDD}
N 1640 2100 1660 2100 {lab=FE4}
N 1700 2050 1700 2070 {lab=VDD}
N 1700 2130 1700 2150 {lab=F4N}
N 1700 2100 1760 2100 {lab=VDD}
N 0 2230 0 2250 {lab=TP}
N 0 2310 0 2330 {lab=F5P}
N 280 2230 280 2250 {lab=TN}
N 280 2310 280 2330 {lab=F5N}
N 520 2280 540 2280 {lab=FE5}
N 580 2230 580 2250 {lab=F5P}
N 580 2310 580 2330 {lab=F5N}
N 580 2280 640 2280 {lab=VSS}
N 800 2280 820 2280 {lab=FE5}
N 860 2230 860 2250 {lab=F5P}
N 860 2310 860 2330 {lab=VSS}
N 860 2280 920 2280 {lab=VSS}
N 1080 2280 1100 2280 {lab=FE5}
N 1140 2230 1140 2250 {lab=F5N}
N 1140 2310 1140 2330 {lab=VSS}
N 1140 2280 1200 2280 {lab=VSS}
N 1360 2280 1380 2280 {lab=FE5}
N 1420 2230 1420 2250 {lab=VDD}
N 1420 2310 1420 2330 {lab=F5P}
N 1420 2280 1480 2280 {lab=VDD}
N 1640 2280 1660 2280 {lab=FE5}
N 1700 2230 1700 2250 {lab=VDD}
N 1700 2310 1700 2330 {lab=F5N}
N 1700 2280 1760 2280 {lab=VDD}
N 0 2570 0 2590 {lab=TP}
N 0 2650 0 2670 {lab=F6P}
N 280 2570 280 2590 {lab=TN}
N 280 2650 280 2670 {lab=F6N}
N 520 2620 540 2620 {lab=FE6}
N 580 2570 580 2590 {lab=F6P}
N 580 2650 580 2670 {lab=F6N}
N 580 2620 640 2620 {lab=VSS}
N 800 2620 820 2620 {lab=FE6}
N 860 2570 860 2590 {lab=F6P}
N 860 2650 860 2670 {lab=VSS}
N 860 2620 920 2620 {lab=VSS}
N 1080 2620 1100 2620 {lab=FE6}
N 1140 2570 1140 2590 {lab=F6N}
N 1140 2650 1140 2670 {lab=VSS}
N 1140 2620 1200 2620 {lab=VSS}
N 1360 2620 1380 2620 {lab=FE6}
N 1420 2570 1420 2590 {lab=VDD}
N 1420 2650 1420 2670 {lab=F6P}
N 1420 2620 1480 2620 {lab=VDD}
N 1640 2620 1660 2620 {lab=FE6}
N 1700 2570 1700 2590 {lab=VDD}
N 1700 2650 1700 2670 {lab=F6N}
N 1700 2620 1760 2620 {lab=VDD}
N 0 2750 0 2770 {lab=TP}
N 0 2830 0 2850 {lab=F7P}
N 280 2750 280 2770 {lab=TN}
N 280 2830 280 2850 {lab=F7N}
N 520 2800 540 2800 {lab=FE7}
N 580 2750 580 2770 {lab=F7P}
N 580 2830 580 2850 {lab=F7N}
N 580 2800 640 2800 {lab=VSS}
N 800 2800 820 2800 {lab=FE7}
N 860 2750 860 2770 {lab=F7P}
N 860 2830 860 2850 {lab=VSS}
N 860 2800 920 2800 {lab=VSS}
N 1080 2800 1100 2800 {lab=FE7}
N 1140 2750 1140 2770 {lab=F7N}
N 1140 2830 1140 2850 {lab=VSS}
N 1140 2800 1200 2800 {lab=VSS}
N 1360 2800 1380 2800 {lab=FE7}
N 1420 2750 1420 2770 {lab=VDD}
N 1420 2830 1420 2850 {lab=F7P}
N 1420 2800 1480 2800 {lab=VDD}
N 1640 2800 1660 2800 {lab=FE7}
N 1700 2750 1700 2770 {lab=VDD}
N 1700 2830 1700 2850 {lab=F7N}
N 1700 2800 1760 2800 {lab=VDD}
N 0 2930 0 2950 {lab=TP}
N 0 3010 0 3030 {lab=F8P}
N 280 2930 280 2950 {lab=TN}
N 280 3010 280 3030 {lab=F8N}
N 520 2980 540 2980 {lab=FE8}
N 580 2930 580 2950 {lab=F8P}
N 580 3010 580 3030 {lab=F8N}
N 580 2980 640 2980 {lab=VSS}
N 800 2980 820 2980 {lab=FE8}
N 860 2930 860 2950 {lab=F8P}
N 860 3010 860 3030 {lab=VSS}
N 860 2980 920 2980 {lab=VSS}
N 1080 2980 1100 2980 {lab=FE8}
N 1140 2930 1140 2950 {lab=F8N}
N 1140 3010 1140 3030 {lab=VSS}
N 1140 2980 1200 2980 {lab=VSS}
N 1360 2980 1380 2980 {lab=FE8}
N 1420 2930 1420 2950 {lab=VDD}
N 1420 3010 1420 3030 {lab=F8P}
N 1420 2980 1480 2980 {lab=VDD}
N 1640 2980 1660 2980 {lab=FE8}
N 1700 2930 1700 2950 {lab=VDD}
N 1700 3010 1700 3030 {lab=F8N}
N 1700 2980 1760 2980 {lab=VDD}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=CB1}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=CB0}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=FE8}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=FE7}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=FE6}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=FE5}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=FE4}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=FE3}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=FE2}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=FE1}
C {devices/ipin.sym} -500 480 0 0 {name=p13 lab=FE0}
C {devices/iopin.sym} -500 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -500 560 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CF
model=cap_cmim
w=8.8u
l=8.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 150 2 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 250 2 0 {name=l2 sig_type=std_logic lab=TN}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CC0P
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 590 2 0 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 690 2 0 {name=l4 sig_type=std_logic lab=C0P}
C {sg13g2_pr/cap_cmim.sym} 280 640 0 0 {name=CC0N
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 590 2 0 {name=l5 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 690 2 0 {name=l6 sig_type=std_logic lab=C0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 640 0 0 {name=MSC0
l=0.13u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 640 0 0 {name=l7 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 580 590 2 0 {name=l8 sig_type=std_logic lab=C0P}
C {devices/lab_pin.sym} 580 690 2 0 {name=l9 sig_type=std_logic lab=C0N}
C {devices/lab_pin.sym} 640 640 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MDC0P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 640 0 0 {name=l11 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 860 590 2 0 {name=l12 sig_type=std_logic lab=C0P}
C {devices/lab_pin.sym} 860 690 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 640 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 640 0 0 {name=MDC0N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l15 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 1140 590 2 0 {name=l16 sig_type=std_logic lab=C0N}
C {devices/lab_pin.sym} 1140 690 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 640 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MUC0P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l19 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 1420 590 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 690 2 0 {name=l21 sig_type=std_logic lab=C0P}
C {devices/lab_pin.sym} 1480 640 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MUC0N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l23 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 1700 590 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 690 2 0 {name=l25 sig_type=std_logic lab=C0N}
C {devices/lab_pin.sym} 1760 640 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=CC1P
model=cap_cmim
w=21.8u
l=21.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 770 2 0 {name=l27 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 870 2 0 {name=l28 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 280 820 0 0 {name=CC1N
model=cap_cmim
w=21.8u
l=21.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 770 2 0 {name=l29 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 870 2 0 {name=l30 sig_type=std_logic lab=C1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 820 0 0 {name=MSC1
l=0.13u
w=160u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 820 0 0 {name=l31 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 580 770 2 0 {name=l32 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 580 870 2 0 {name=l33 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 640 820 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=MDC1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 820 0 0 {name=l35 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 860 770 2 0 {name=l36 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 860 870 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 820 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 820 0 0 {name=MDC1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l39 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 1140 770 2 0 {name=l40 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 1140 870 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 820 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 820 0 0 {name=MUC1P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 820 0 0 {name=l43 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l45 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 1480 820 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 820 0 0 {name=MUC1N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 820 0 0 {name=l47 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 1700 770 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 870 2 0 {name=l49 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 1760 820 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1220 0 0 {name=CF0P
model=cap_cmim
w=6.6u
l=6.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1170 2 0 {name=l51 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 1270 2 0 {name=l52 sig_type=std_logic lab=F0P}
C {sg13g2_pr/cap_cmim.sym} 280 1220 0 0 {name=CF0N
model=cap_cmim
w=6.6u
l=6.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1170 2 0 {name=l53 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 1270 2 0 {name=l54 sig_type=std_logic lab=F0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1220 0 0 {name=MSF0
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l55 sig_type=std_logic lab=FE0}
C {devices/lab_pin.sym} 580 1170 2 0 {name=l56 sig_type=std_logic lab=F0P}
C {devices/lab_pin.sym} 580 1270 2 0 {name=l57 sig_type=std_logic lab=F0N}
C {devices/lab_pin.sym} 640 1220 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1220 0 0 {name=MDF0P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l59 sig_type=std_logic lab=FE0}
C {devices/lab_pin.sym} 860 1170 2 0 {name=l60 sig_type=std_logic lab=F0P}
C {devices/lab_pin.sym} 860 1270 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1220 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1220 0 0 {name=MDF0N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1220 0 0 {name=l63 sig_type=std_logic lab=FE0}
C {devices/lab_pin.sym} 1140 1170 2 0 {name=l64 sig_type=std_logic lab=F0N}
C {devices/lab_pin.sym} 1140 1270 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1220 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1220 0 0 {name=MUF0P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1220 0 0 {name=l67 sig_type=std_logic lab=FE0}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1270 2 0 {name=l69 sig_type=std_logic lab=F0P}
C {devices/lab_pin.sym} 1480 1220 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1220 0 0 {name=MUF0N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1220 0 0 {name=l71 sig_type=std_logic lab=FE0}
C {devices/lab_pin.sym} 1700 1170 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1270 2 0 {name=l73 sig_type=std_logic lab=F0N}
C {devices/lab_pin.sym} 1760 1220 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CF1P
model=cap_cmim
w=6.6u
l=13.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1350 2 0 {name=l75 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 1450 2 0 {name=l76 sig_type=std_logic lab=F1P}
C {sg13g2_pr/cap_cmim.sym} 280 1400 0 0 {name=CF1N
model=cap_cmim
w=6.6u
l=13.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1350 2 0 {name=l77 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 1450 2 0 {name=l78 sig_type=std_logic lab=F1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MSF1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l79 sig_type=std_logic lab=FE1}
C {devices/lab_pin.sym} 580 1350 2 0 {name=l80 sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 580 1450 2 0 {name=l81 sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 640 1400 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MDF1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l83 sig_type=std_logic lab=FE1}
C {devices/lab_pin.sym} 860 1350 2 0 {name=l84 sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 860 1450 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1400 0 0 {name=MDF1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l87 sig_type=std_logic lab=FE1}
C {devices/lab_pin.sym} 1140 1350 2 0 {name=l88 sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 1140 1450 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1400 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MUF1P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1400 0 0 {name=l91 sig_type=std_logic lab=FE1}
C {devices/lab_pin.sym} 1420 1350 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1450 2 0 {name=l93 sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 1480 1400 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=MUF1N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l95 sig_type=std_logic lab=FE1}
C {devices/lab_pin.sym} 1700 1350 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1450 2 0 {name=l97 sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 1760 1400 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1580 0 0 {name=CF2P
model=cap_cmim
w=6.6u
l=26.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1530 2 0 {name=l99 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 1630 2 0 {name=l100 sig_type=std_logic lab=F2P}
C {sg13g2_pr/cap_cmim.sym} 280 1580 0 0 {name=CF2N
model=cap_cmim
w=6.6u
l=26.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1530 2 0 {name=l101 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 1630 2 0 {name=l102 sig_type=std_logic lab=F2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1580 0 0 {name=MSF2
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1580 0 0 {name=l103 sig_type=std_logic lab=FE2}
C {devices/lab_pin.sym} 580 1530 2 0 {name=l104 sig_type=std_logic lab=F2P}
C {devices/lab_pin.sym} 580 1630 2 0 {name=l105 sig_type=std_logic lab=F2N}
C {devices/lab_pin.sym} 640 1580 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1580 0 0 {name=MDF2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1580 0 0 {name=l107 sig_type=std_logic lab=FE2}
C {devices/lab_pin.sym} 860 1530 2 0 {name=l108 sig_type=std_logic lab=F2P}
C {devices/lab_pin.sym} 860 1630 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1580 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1580 0 0 {name=MDF2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l111 sig_type=std_logic lab=FE2}
C {devices/lab_pin.sym} 1140 1530 2 0 {name=l112 sig_type=std_logic lab=F2N}
C {devices/lab_pin.sym} 1140 1630 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1580 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1580 0 0 {name=MUF2P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1580 0 0 {name=l115 sig_type=std_logic lab=FE2}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1630 2 0 {name=l117 sig_type=std_logic lab=F2P}
C {devices/lab_pin.sym} 1480 1580 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1580 0 0 {name=MUF2N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1580 0 0 {name=l119 sig_type=std_logic lab=FE2}
C {devices/lab_pin.sym} 1700 1530 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1630 2 0 {name=l121 sig_type=std_logic lab=F2N}
C {devices/lab_pin.sym} 1760 1580 2 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CF3P
model=cap_cmim
w=5.8u
l=5.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1870 2 0 {name=l123 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 1970 2 0 {name=l124 sig_type=std_logic lab=F3P}
C {sg13g2_pr/cap_cmim.sym} 280 1920 0 0 {name=CF3N
model=cap_cmim
w=5.8u
l=5.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1870 2 0 {name=l125 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 1970 2 0 {name=l126 sig_type=std_logic lab=F3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1920 0 0 {name=MSF3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l127 sig_type=std_logic lab=FE3}
C {devices/lab_pin.sym} 580 1870 2 0 {name=l128 sig_type=std_logic lab=F3P}
C {devices/lab_pin.sym} 580 1970 2 0 {name=l129 sig_type=std_logic lab=F3N}
C {devices/lab_pin.sym} 640 1920 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MDF3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l131 sig_type=std_logic lab=FE3}
C {devices/lab_pin.sym} 860 1870 2 0 {name=l132 sig_type=std_logic lab=F3P}
C {devices/lab_pin.sym} 860 1970 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1920 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1920 0 0 {name=MDF3N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1920 0 0 {name=l135 sig_type=std_logic lab=FE3}
C {devices/lab_pin.sym} 1140 1870 2 0 {name=l136 sig_type=std_logic lab=F3N}
C {devices/lab_pin.sym} 1140 1970 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1920 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=MUF3P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1920 0 0 {name=l139 sig_type=std_logic lab=FE3}
C {devices/lab_pin.sym} 1420 1870 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1970 2 0 {name=l141 sig_type=std_logic lab=F3P}
C {devices/lab_pin.sym} 1480 1920 2 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1920 0 0 {name=MUF3N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1920 0 0 {name=l143 sig_type=std_logic lab=FE3}
C {devices/lab_pin.sym} 1700 1870 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1970 2 0 {name=l145 sig_type=std_logic lab=F3N}
C {devices/lab_pin.sym} 1760 1920 2 0 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CF4P
model=cap_cmim
w=5.8u
l=11.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2050 2 0 {name=l147 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 2150 2 0 {name=l148 sig_type=std_logic lab=F4P}
C {sg13g2_pr/cap_cmim.sym} 280 2100 0 0 {name=CF4N
model=cap_cmim
w=5.8u
l=11.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2050 2 0 {name=l149 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 2150 2 0 {name=l150 sig_type=std_logic lab=F4N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2100 0 0 {name=MSF4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l151 sig_type=std_logic lab=FE4}
C {devices/lab_pin.sym} 580 2050 2 0 {name=l152 sig_type=std_logic lab=F4P}
C {devices/lab_pin.sym} 580 2150 2 0 {name=l153 sig_type=std_logic lab=F4N}
C {devices/lab_pin.sym} 640 2100 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MDF4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l155 sig_type=std_logic lab=FE4}
C {devices/lab_pin.sym} 860 2050 2 0 {name=l156 sig_type=std_logic lab=F4P}
C {devices/lab_pin.sym} 860 2150 2 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2100 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2100 0 0 {name=MDF4N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 2100 0 0 {name=l159 sig_type=std_logic lab=FE4}
C {devices/lab_pin.sym} 1140 2050 2 0 {name=l160 sig_type=std_logic lab=F4N}
C {devices/lab_pin.sym} 1140 2150 2 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 2100 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MUF4P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2100 0 0 {name=l163 sig_type=std_logic lab=FE4}
C {devices/lab_pin.sym} 1420 2050 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2150 2 0 {name=l165 sig_type=std_logic lab=F4P}
C {devices/lab_pin.sym} 1480 2100 2 0 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2100 0 0 {name=MUF4N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l167 sig_type=std_logic lab=FE4}
C {devices/lab_pin.sym} 1700 2050 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2150 2 0 {name=l169 sig_type=std_logic lab=F4N}
C {devices/lab_pin.sym} 1760 2100 2 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=CF5P
model=cap_cmim
w=5.8u
l=23.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2230 2 0 {name=l171 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 2330 2 0 {name=l172 sig_type=std_logic lab=F5P}
C {sg13g2_pr/cap_cmim.sym} 280 2280 0 0 {name=CF5N
model=cap_cmim
w=5.8u
l=23.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2230 2 0 {name=l173 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 2330 2 0 {name=l174 sig_type=std_logic lab=F5N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2280 0 0 {name=MSF5
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2280 0 0 {name=l175 sig_type=std_logic lab=FE5}
C {devices/lab_pin.sym} 580 2230 2 0 {name=l176 sig_type=std_logic lab=F5P}
C {devices/lab_pin.sym} 580 2330 2 0 {name=l177 sig_type=std_logic lab=F5N}
C {devices/lab_pin.sym} 640 2280 2 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2280 0 0 {name=MDF5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2280 0 0 {name=l179 sig_type=std_logic lab=FE5}
C {devices/lab_pin.sym} 860 2230 2 0 {name=l180 sig_type=std_logic lab=F5P}
C {devices/lab_pin.sym} 860 2330 2 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2280 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2280 0 0 {name=MDF5N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 2280 0 0 {name=l183 sig_type=std_logic lab=FE5}
C {devices/lab_pin.sym} 1140 2230 2 0 {name=l184 sig_type=std_logic lab=F5N}
C {devices/lab_pin.sym} 1140 2330 2 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 2280 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2280 0 0 {name=MUF5P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2280 0 0 {name=l187 sig_type=std_logic lab=FE5}
C {devices/lab_pin.sym} 1420 2230 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2330 2 0 {name=l189 sig_type=std_logic lab=F5P}
C {devices/lab_pin.sym} 1480 2280 2 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2280 0 0 {name=MUF5N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 2280 0 0 {name=l191 sig_type=std_logic lab=FE5}
C {devices/lab_pin.sym} 1700 2230 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2330 2 0 {name=l193 sig_type=std_logic lab=F5N}
C {devices/lab_pin.sym} 1760 2280 2 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2620 0 0 {name=CF6P
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2570 2 0 {name=l195 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 2670 2 0 {name=l196 sig_type=std_logic lab=F6P}
C {sg13g2_pr/cap_cmim.sym} 280 2620 0 0 {name=CF6N
model=cap_cmim
w=5.2u
l=5.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2570 2 0 {name=l197 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 2670 2 0 {name=l198 sig_type=std_logic lab=F6N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2620 0 0 {name=MSF6
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2620 0 0 {name=l199 sig_type=std_logic lab=FE6}
C {devices/lab_pin.sym} 580 2570 2 0 {name=l200 sig_type=std_logic lab=F6P}
C {devices/lab_pin.sym} 580 2670 2 0 {name=l201 sig_type=std_logic lab=F6N}
C {devices/lab_pin.sym} 640 2620 2 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2620 0 0 {name=MDF6P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2620 0 0 {name=l203 sig_type=std_logic lab=FE6}
C {devices/lab_pin.sym} 860 2570 2 0 {name=l204 sig_type=std_logic lab=F6P}
C {devices/lab_pin.sym} 860 2670 2 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2620 2 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2620 0 0 {name=MDF6N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 2620 0 0 {name=l207 sig_type=std_logic lab=FE6}
C {devices/lab_pin.sym} 1140 2570 2 0 {name=l208 sig_type=std_logic lab=F6N}
C {devices/lab_pin.sym} 1140 2670 2 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 2620 2 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2620 0 0 {name=MUF6P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2620 0 0 {name=l211 sig_type=std_logic lab=FE6}
C {devices/lab_pin.sym} 1420 2570 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2670 2 0 {name=l213 sig_type=std_logic lab=F6P}
C {devices/lab_pin.sym} 1480 2620 2 0 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2620 0 0 {name=MUF6N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 2620 0 0 {name=l215 sig_type=std_logic lab=FE6}
C {devices/lab_pin.sym} 1700 2570 2 0 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2670 2 0 {name=l217 sig_type=std_logic lab=F6N}
C {devices/lab_pin.sym} 1760 2620 2 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CF7P
model=cap_cmim
w=5.2u
l=10.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2750 2 0 {name=l219 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 2850 2 0 {name=l220 sig_type=std_logic lab=F7P}
C {sg13g2_pr/cap_cmim.sym} 280 2800 0 0 {name=CF7N
model=cap_cmim
w=5.2u
l=10.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2750 2 0 {name=l221 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 2850 2 0 {name=l222 sig_type=std_logic lab=F7N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2800 0 0 {name=MSF7
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2800 0 0 {name=l223 sig_type=std_logic lab=FE7}
C {devices/lab_pin.sym} 580 2750 2 0 {name=l224 sig_type=std_logic lab=F7P}
C {devices/lab_pin.sym} 580 2850 2 0 {name=l225 sig_type=std_logic lab=F7N}
C {devices/lab_pin.sym} 640 2800 2 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=MDF7P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l227 sig_type=std_logic lab=FE7}
C {devices/lab_pin.sym} 860 2750 2 0 {name=l228 sig_type=std_logic lab=F7P}
C {devices/lab_pin.sym} 860 2850 2 0 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2800 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2800 0 0 {name=MDF7N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 2800 0 0 {name=l231 sig_type=std_logic lab=FE7}
C {devices/lab_pin.sym} 1140 2750 2 0 {name=l232 sig_type=std_logic lab=F7N}
C {devices/lab_pin.sym} 1140 2850 2 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 2800 2 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2800 0 0 {name=MUF7P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2800 0 0 {name=l235 sig_type=std_logic lab=FE7}
C {devices/lab_pin.sym} 1420 2750 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2850 2 0 {name=l237 sig_type=std_logic lab=F7P}
C {devices/lab_pin.sym} 1480 2800 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2800 0 0 {name=MUF7N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 2800 0 0 {name=l239 sig_type=std_logic lab=FE7}
C {devices/lab_pin.sym} 1700 2750 2 0 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2850 2 0 {name=l241 sig_type=std_logic lab=F7N}
C {devices/lab_pin.sym} 1760 2800 2 0 {name=l242 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2980 0 0 {name=CF8P
model=cap_cmim
w=5.2u
l=20.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2930 2 0 {name=l243 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 3030 2 0 {name=l244 sig_type=std_logic lab=F8P}
C {sg13g2_pr/cap_cmim.sym} 280 2980 0 0 {name=CF8N
model=cap_cmim
w=5.2u
l=20.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2930 2 0 {name=l245 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 3030 2 0 {name=l246 sig_type=std_logic lab=F8N}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2980 0 0 {name=MSF8
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2980 0 0 {name=l247 sig_type=std_logic lab=FE8}
C {devices/lab_pin.sym} 580 2930 2 0 {name=l248 sig_type=std_logic lab=F8P}
C {devices/lab_pin.sym} 580 3030 2 0 {name=l249 sig_type=std_logic lab=F8N}
C {devices/lab_pin.sym} 640 2980 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2980 0 0 {name=MDF8P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2980 0 0 {name=l251 sig_type=std_logic lab=FE8}
C {devices/lab_pin.sym} 860 2930 2 0 {name=l252 sig_type=std_logic lab=F8P}
C {devices/lab_pin.sym} 860 3030 2 0 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2980 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2980 0 0 {name=MDF8N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 2980 0 0 {name=l255 sig_type=std_logic lab=FE8}
C {devices/lab_pin.sym} 1140 2930 2 0 {name=l256 sig_type=std_logic lab=F8N}
C {devices/lab_pin.sym} 1140 3030 2 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 2980 2 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2980 0 0 {name=MUF8P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2980 0 0 {name=l259 sig_type=std_logic lab=FE8}
C {devices/lab_pin.sym} 1420 2930 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 3030 2 0 {name=l261 sig_type=std_logic lab=F8P}
C {devices/lab_pin.sym} 1480 2980 2 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2980 0 0 {name=MUF8N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 2980 0 0 {name=l263 sig_type=std_logic lab=FE8}
C {devices/lab_pin.sym} 1700 2930 2 0 {name=l264 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 3030 2 0 {name=l265 sig_type=std_logic lab=F8N}
C {devices/lab_pin.sym} 1760 2980 2 0 {name=l266 sig_type=std_logic lab=VDD}
