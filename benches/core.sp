Kanrise core bench, tx_core alone with its coil and antenna, one pulse on 3993.6 MHz at FINE 4 and TAIL 1
.include spice/coil.spice

.param vdd=1.2 thi=3.1n

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10meg

* switch and kick drivers from one enable, as the modulator gives them
VEN EN 0 PULSE(0 {vdd} 20n 100p 100p {thi-100p} 100n)
XBA A EN VDRV 0 sg13g2_buf_8
XBB B EN VDRV 0 sg13g2_inv_4
XBK K EN VDRV 0 sg13g2_buf_4
XBKB KB EN VDRV 0 sg13g2_inv_4

* codes of the 3993.6 MHz channel
VHI HI 0 {vdd}
XCB1 CB1 0 VDRV 0 sg13g2_buf_1
XCB0 CB0 HI VDRV 0 sg13g2_buf_1
XF8 FE8 0 VDRV 0 sg13g2_buf_1
XF7 FE7 0 VDRV 0 sg13g2_buf_1
XF6 FE6 0 VDRV 0 sg13g2_buf_1
XF5 FE5 HI VDRV 0 sg13g2_buf_1
XF4 FE4 0 VDRV 0 sg13g2_buf_1
XF3 FE3 0 VDRV 0 sg13g2_buf_1
XF2 FE2 0 VDRV 0 sg13g2_buf_1
XF1 FE1 0 VDRV 0 sg13g2_buf_1
XF0 FE0 0 VDRV 0 sg13g2_buf_1
XT1 TE1 0 VDRV 0 sg13g2_buf_1
XT0 TE0 HI VDRV 0 sg13g2_buf_1

XDUT IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD 0 tx_core
XCOIL TP TN VDD 0 coil

* antenna model
RANT OUTP OUTN 100
RAP OUTP 0 10k
RAN OUTN 0 10k

.control
save v(outp) v(outn) v(en)
option trtol=1
tran 5p 30n 0 5p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata core.txt vout v(en)
.endc
.end
