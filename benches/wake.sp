Kanrise wake-up bench, bias source switched on 1 us before the first pulse
.include spice/kanrise_tx.spice
.include spice/coil.spice
.include benches/fixture.spice

.param vdd=1.2 band=1 fine=4 tail=1 thi=3.1n

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* bias source off at the operating point, on at 10 ns
IBIAS VDD IBIAS PWL(0 0 10n 0 10.1n 10u)
RBIAS VDD IBIAS 10meg
CBIAS VDD IBIAS 0.5p

VDATA DATA_SRC 0 {vdd}
VPCLK PCLK_SRC 0 PULSE(0 {vdd} 1.01u 100p 100p {thi-100p} 100n)
XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture

.control
save v(outp) v(outn) v(xfix.pclk)
option trtol=1
tran 50p 1.225u 0 1n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout v(xfix.pclk)
.endc
.end
