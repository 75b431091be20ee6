#-------------------------------------------------------------------------------
# band.tcl   procs and band limits shared by the RF benches
#-------------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here spice.tcl]
source [file join $here rf.tcl]
source [file join $here tank.tcl]

set band_low  2.40e9
set band_high 2.48e9
