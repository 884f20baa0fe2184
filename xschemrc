# project xschemrc: the kit's, then the project's own cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/design
set netlist_dir [file dirname [info script]]/build/netlist
