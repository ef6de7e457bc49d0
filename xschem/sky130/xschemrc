# Hadtick xschem set-up for sky130A
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The kit's set-up also searches ~/.xschem and XSCHEM_USER_LIBRARY_PATH. We drop both, so a
# netlist depends only on xschem, the kit and this folder.
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Batch netlisting
set top_is_subckt 1
set bespice_listen_port {}

# With the undo buffer on disk, some of many runs started together exit 1 although they write
# their netlist.
set undo_type memory
