# the final database already has its supplies joined by the flow's global_connect
read_db $::env(FINAL_ODB)
write_cdl -masters $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $::env(CDL)
