# iwagro leaf cells: symbols are looked up in this folder, then in xschem's own device library.
set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]]:${XSCHEM_SHAREDIR}/xschem_library
