# Nipra xschem setup

# Load the kit setup
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
if {![info exists env(PDK)]} {set env(PDK) ihp-sg13g2}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
