# riolock xschem set-up
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_dir [file dirname [file normalize [info script]]]/../build/xschem
set top_is_subckt 1
set spiceprefix 1
