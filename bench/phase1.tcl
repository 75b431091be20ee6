#-------------------------------------------------------------------------------
# phase1.tcl   Phase-1 net charging of C1 at 0.60 V
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

# 0.6 us settles the tank and Y1, and 150 whole cycles are averaged after it
set tstop     0.6e-6
set cycles    150

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] phase1_codes] $rf::step]
    set worst [tank::worst_frequency $resonances $band_low $band_high]

    #---- charging at each frequency -------------------------------------------
    set currents {}
    foreach {label freq} [list 2400 $band_low 2480 $band_high worst $worst] {
        set code [tank::best_code $freq $resonances]
        lassign [rf::window $freq $tstop $cycles] from to
        set control [join [list \
            "meas tran icharge avg i(vc1) from=$from to=$to" \
            "echo \"icharge = \$&icharge\""] \n]
        set deck [rf::deck [dict create frf $freq prf_dbm [rf::power] code $code \
                     vc1 0.60 vrect 1.2 phase 0 tstop $tstop control $control]]
        set figures [spice::figures [spice::run phase1_$label $deck icharge]]
        set current [expr {[spice::figure $figures icharge] * 1e6}]
        spice::print ic1_net_${label}_ua $current
        spice::print code_$label $code %d
        lappend currents $current
    }
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print ic1_net_ua [rf::worst $currents min]
} message]} {
    puts stderr "phase1: $message"
    exit 1
}
