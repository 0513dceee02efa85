# xschem settings of bottomplate-kit: the devices library, the project's schematics and the
# generated primitive symbols (views/xschem, committed; rebuilt and compared in CI).
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname [file normalize [info script]]]] views xschem]
set netlist_type spice
set spiceprefix 1
