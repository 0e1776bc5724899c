* two 2 um fingers and one 1 um finger of one switch, same nets and length
.subckt bank TP TN CB VSS
X0 c0p CB c0n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 c0n CB c0p VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 c0p CB c0n VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
.ends bank
