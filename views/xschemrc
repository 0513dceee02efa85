# xschem settings for designs that use the bpk library: the kit's, then the library's symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] xschem]
