* mirror, core and bank, drawn as one layout
.subckt tx_core IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD VSS
XMIRROR IBIAS TAIL A B TE1 TE0 CB1 CB0 VDD VSS tail_mirror
XCORE TP TN TAIL A K KB OUTP OUTN VDD VSS osc_core
XBANK TP TN CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 VDD VSS cap_bank
XDECAP VDD VSS decap
.ends

* supply decoupling, top plates on VDD
* cap_cmim, not a MOS capacitor: 24 pF of lv nmos gate would draw about 6 uA of gate current in
* sleep at fast_hot
.subckt decap VDD VSS
XDC0 VDD VSS cap_cmim w=40u l=40u
XDC1 VDD VSS cap_cmim w=40u l=40u
XDC2 VDD VSS cap_cmim w=40u l=40u
XDC3 VDD VSS cap_cmim w=40u l=40u
XDC4 VDD VSS cap_cmim w=40u l=40u
XDC5 VDD VSS cap_cmim w=40u l=40u
XDC6 VDD VSS cap_cmim w=40u l=40u
XDC7 VDD VSS cap_cmim w=40u l=40u
XDC8 VDD VSS cap_cmim w=40u l=40u
XDC9 VDD VSS cap_cmim w=40u l=40u
.ends
