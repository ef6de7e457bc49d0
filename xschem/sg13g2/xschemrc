# Hadtick xschem set-up for IHP SG13G2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}

# The kit's set-up builds its paths from PDK, which a SKY130 shell sets to sky130A, and reads PWD,
# which a process started with a bare environment lacks.
set env(PDK) ihp-sg13g2
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The kit's set-up also searches ~/.xschem and XSCHEM_USER_LIBRARY_PATH. We drop both, so a
# netlist depends only on xschem, the kit and this folder.
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Batch netlisting
set top_is_subckt 1
set bespice_listen_port {}

# With the undo buffer on disk, some of many runs started together exit 1 although they write
# their netlist.
set undo_type memory
