if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_fd_pr]} {
  puts stderr "error: PDK_ROOT does not hold sky130A/libs.tech/xschem/sky130_fd_pr"
  exit 1
}

# LIBRARY PATH
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/../views/xschem]
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# NETLIST
# The kit symbols write their full format: junction areas from the finger geometry, and mult beside m so
# that a mismatch sample scales with the device area. The top level is written as a plain .subckt.
set netlist_type spice
set lvs_netlist 0
set top_is_subckt 1
