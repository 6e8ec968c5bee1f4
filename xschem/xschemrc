# kit symbols and settings, then the project's own cells
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file join [file dirname [file dirname [file normalize [info script]]]] build xschem]
