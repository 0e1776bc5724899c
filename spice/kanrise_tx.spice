* top level: modulator, trim decoder, drawn core and the off-chip coil, with the tank pins brought out for probing
.subckt kanrise_tx DATA PCLK IBIAS BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 OUTP OUTN TP TN VDD VSS
XMOD DATA PCLK A B K KB VDD VSS ook_mod
XDEC BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 VDD VSS trim_dec
XCORE IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD VSS tx_core
XCOIL TP TN VDD VSS coil

* estimated wire loads between the blocks
CWK K VSS 5f
CWKB KB VSS 5f
CWB B VSS 10f
.ends
