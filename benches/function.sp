Kanrise function bench, untrimmed mid codes on the 3993.6 MHz channel
.include spice/kanrise_tx.spice
.include spice/coil.spice
.include benches/fixture.spice

.param vdd=1.2 band=1 fine=4 tail=1 thi=3.1n

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* bias source with its own output impedance
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10meg
CBIAS VDD IBIAS 0.5p

* pattern 1 0 1 1 1 1 0 0 1 0, data moves 50 ns after each pulse
VDATA DATA_SRC 0 PWL(0 {vdd} 69.95n {vdd} 70.05n 0 169.95n 0 170.05n {vdd}
+ 569.95n {vdd} 570.05n 0 769.95n 0 770.05n {vdd} 869.95n {vdd} 870.05n 0)
VPCLK PCLK_SRC 0 PULSE(0 {vdd} 19.95n 100p 100p {thi-100p} 100n)
XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture

.control
option trtol=1
tran 50p 1.01u 0 1n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.txt vout v(xfix.pclk)
.endc
.end
