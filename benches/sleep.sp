Kanrise sleep bench, data and pulse clock low with the bias source removed
.include spice/kanrise_tx.spice
.include spice/coil.spice
.include benches/fixture.spice

.param vdd=1.2 band=1 fine=4 tail=1

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}
VDATA DATA_SRC 0 0
VPCLK PCLK_SRC 0 0
XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture

* the idle current is taken from a transient, because a failed operating point would pass silently
.control
tran 1n 2u 0 10n
meas tran sleep_current avg i(vdd) from=1u to=2u
let sleep_ua = -sleep_current * 1e6
print sleep_ua
.endc
.end
