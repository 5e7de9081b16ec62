# The kit's settings, with this folder added for the trim ladder symbols.
# Name the kit in PDK first, because the kit's file sources helper files
# from the folder that PDK names and stops at the first missing one.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
