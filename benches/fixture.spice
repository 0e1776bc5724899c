* bench fixture: pin drivers on their own supply, static codes and the antenna model
.subckt kanrise_pins DATA_SRC PCLK_SRC DATA PCLK BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 VDRV VSS
XDBUF DATA DATA_SRC VDRV VSS sg13g2_buf_2
XPBUF PCLK PCLK_SRC VDRV VSS sg13g2_buf_2

* static codes
VB1 B1_SRC VSS {vdd*floor(band/2)}
VB0 B0_SRC VSS {vdd*(band-2*floor(band/2))}
VF2 F2_SRC VSS {vdd*floor(fine/4)}
VF1 F1_SRC VSS {vdd*(floor(fine/2)-2*floor(fine/4))}
VF0 F0_SRC VSS {vdd*(fine-2*floor(fine/2))}
VT1 T1_SRC VSS {vdd*floor(tail/2)}
VT0 T0_SRC VSS {vdd*(tail-2*floor(tail/2))}
XBB1 BAND1 B1_SRC VDRV VSS sg13g2_buf_1
XBB0 BAND0 B0_SRC VDRV VSS sg13g2_buf_1
XBF2 FINE2 F2_SRC VDRV VSS sg13g2_buf_1
XBF1 FINE1 F1_SRC VDRV VSS sg13g2_buf_1
XBF0 FINE0 F0_SRC VDRV VSS sg13g2_buf_1
XBT1 TAIL1 T1_SRC VDRV VSS sg13g2_buf_1
XBT0 TAIL0 T0_SRC VDRV VSS sg13g2_buf_1
.ends

.subckt kanrise_fixture DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV VSS
XPINS DATA_SRC PCLK_SRC DATA PCLK BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 VDRV VSS kanrise_pins
XDUT DATA PCLK IBIAS BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 OUTP OUTN TP TN VDDM VSSM kanrise_tx

* supply network, package and board, 1 nH and 0.5 ohm a rail
LVDD VDD VDDR 1n
RVDD VDDR VDDM 0.5
LVSS VSS VSSR 1n
RVSS VSSR VSSM 0.5

* antenna model
RANT OUTP OUTN 100
RAP OUTP VSS 10k
RAN OUTN VSS 10k
.ends
