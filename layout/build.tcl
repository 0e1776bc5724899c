source [file join [file dirname [file normalize [info script]]] tx_core.tcl]
draw_tx_core
load tx_core
select top cell
puts "tx_core box [box values]"
gds write tx_core.gds
quit -noprompt
