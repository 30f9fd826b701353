# hayfet's xschemrc for IHP SG13G2: the kit's own setup, this folder, and the sizes that python -m hayfet sizes writes.

# The kit rc takes its paths from env(PDK), which the shell may have set for another kit.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# Sizes live in build/ at the project root, two folders above this file, so xschem finds them from any working directory.
source [file normalize [file dirname [info script]]/../../build/ihp/sizes.tcl]
