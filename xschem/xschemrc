# Project rcfile for xschem, on top of the kit's own

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Our symbols and testbenches
set project_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem
append XSCHEM_LIBRARY_PATH :[file join $project_xschem tb]
