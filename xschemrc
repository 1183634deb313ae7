# PLEAT project xschemrc: ASAP7 device symbols of the project (blocks/asap7), xschem's own devices library,
# and the leaves in blocks/. Netlist a leaf with: xschem -n -s -q -x --rcfile xschemrc -o DIR blocks/LEAF.sch
set PLEAT_ROOT [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${PLEAT_ROOT}/blocks
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
# a leaf is netlisted as a .subckt with its pins as ports
set lvs_netlist 1
set spiceprefix 1
