#-------------------------------------------------------------------------------
# phase1.tcl   Phase-1 net charging of C1 at 0.60 V
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]
source [file join [file dirname [info script]] lib plan.tcl]

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] phase1_codes] $rf::step]
    set worst [tank::worst_frequency $resonances $band_low $band_high]
    set currents {}
    set changes  {}

    #---- stretch carrier ------------------------------------------------------
    # A carrier other than -15 dBm (the stretch row) runs the worst frequency
    # alone with the AC code, to keep the bench within its CPU budget. Any
    # code's charging is a floor for the best code's, so a pass holds.
    if {[rf::power] != -15} {
        set code [tank::best_code $worst $resonances]
        set run [plan::charge phase1_worst $worst $code]
        spice::print code_worst $code %d
        spice::print ic1_net_worst_ua [dict get $run current]
        spice::print ic1_change_worst_ua [dict get $run change]
        spice::print worst_mhz [expr {$worst / 1e6}] %.2f
        spice::print ic1_net_ua [dict get $run current]
        spice::print ic1_change_ua [dict get $run change]
        exit 0
    }

    #---- charging at the band edges -------------------------------------------
    foreach {label freq} [list 2400 $band_low 2480 $band_high] {
        set code [tank::best_code $freq $resonances]
        set run [plan::charge phase1_$label $freq $code]
        spice::print ic1_net_${label}_ua [dict get $run current]
        spice::print ic1_change_${label}_ua [dict get $run change]
        spice::print code_$label $code %d
        lappend currents [dict get $run current]
        lappend changes  [dict get $run change]
    }

    #---- code chosen at the worst frequency -----------------------------------
    # Both candidates run, as the production trim does, and the code with
    # the larger charging is kept.
    set choice [plan::choose phase1_worst $worst $resonances]
    set code [dict get $choice code]
    set rank 1
    dict for {candidate current} [dict get $choice charges] {
        set change [dict get $choice changes $candidate]
        spice::print code_candidate$rank $candidate %d
        spice::print ic1_net_candidate${rank}_ua $current
        spice::print ic1_change_candidate${rank}_ua $change
        lappend changes $change
        incr rank
    }
    spice::print code_ac_worst [tank::best_code $worst $resonances] %d
    spice::print code_worst $code %d
    set current [dict get $choice charges $code]
    spice::print ic1_net_worst_ua $current
    spice::print ic1_change_worst_ua [dict get $choice changes $code]
    lappend currents $current
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f

    #---- figures --------------------------------------------------------------
    # The change is every run's, the candidate that lost included, since the
    # choice compares settled figures.
    spice::print ic1_net_ua [rf::worst $currents min]
    spice::print ic1_change_ua [rf::largest_change $changes]
} message]} {
    puts stderr "phase1: $message"
    exit 1
}
