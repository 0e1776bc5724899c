yosys -import

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/trim_dec.sv
hierarchy -check -top trim_dec
synth -flatten -top trim_dec

# map to kit cells
read_liberty -lib $liberty
abc -liberty $liberty
opt_clean -purge

# real drivers for constant and pass-through outputs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

check -assert
stat -liberty $liberty

file mkdir build/rtl
write_verilog -noattr -noexpr build/rtl/trim_dec.v
