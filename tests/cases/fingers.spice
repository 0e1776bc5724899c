* three fingers of one switch, one turned round, beside a longer device and a capacitor
.subckt bank TP TN CB VDD VSS
X0 c0p CB c0n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 c0n CB c0p VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 c0p CB c0n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2u l=0.13u pre_layout=0
X3 c0p CB c0n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 VDD CB c0p VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X5 TP c0p cap_cmim l=5.2u w=5.2u
Cw0 c0p VSS 1.5e-15
.ends bank
