* centre-tapped coil, 1.5 nH differential with k = 0.5, q of 10 at 4 GHz from series loss
.subckt coil TP TN VDD VSS
LP TP AP 0.5n
RP AP VDD 1.885
RN VDD AN 1.885
LN AN TN 0.5n
KPN LP LN 0.5
* winding capacitance
CWP TP VSS 20f
CWN TN VSS 20f
.ends
