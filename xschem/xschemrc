# ------------------------------------------------------------------------------
# xschemrc : project set-up on top of the kit's
# ------------------------------------------------------------------------------
set PDK ihp-sg13g2
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
set undo_type memory
