* mirror, core and bank, drawn as one layout
.subckt tx_core IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD VSS
XMIRROR IBIAS TAIL A B TE1 TE0 CB1 CB0 VDD VSS tail_mirror
XCORE TP TN TAIL A K KB OUTP OUTN VDD VSS osc_core
XBANK TP TN CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 VDD VSS cap_bank
.ends
