#-------------------------------------------------------------------------------
# phase1.tcl   Phase-1 net charging of C1 at 0.60 V
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]
source [file join [file dirname [info script]] lib plan.tcl]

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] phase1_codes] $rf::step]
    set worst [tank::worst_frequency $resonances $band_low $band_high]

    #---- charging at the band edges ------------------------------------------
    # A carrier other than -15 dBm (the stretch row) runs the worst
    # frequency alone, to keep the bench within its CPU budget.
    set currents {}
    set edges [list 2400 $band_low 2480 $band_high]
    if {[rf::power] != -15} {
        set edges {}
    }
    foreach {label freq} $edges {
        set code [tank::best_code $freq $resonances]
        set current [plan::charge phase1_$label $freq $code]
        spice::print ic1_net_${label}_ua $current
        spice::print code_$label $code %d
        lappend currents $current
    }

    #---- code chosen at the worst frequency -----------------------------------
    # Both candidates run, as the production trim does, and the code with
    # the larger charging is kept.
    set choice [plan::choose phase1_worst $worst $resonances]
    set code [dict get $choice code]
    set rank 1
    dict for {candidate current} [dict get $choice charges] {
        spice::print code_candidate$rank $candidate %d
        spice::print ic1_net_candidate${rank}_ua $current
        incr rank
    }
    spice::print code_ac_worst [tank::best_code $worst $resonances] %d
    spice::print code_worst $code %d
    set current [dict get $choice charges $code]
    spice::print ic1_net_worst_ua $current
    lappend currents $current
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print ic1_net_ua [rf::worst $currents min]
} message]} {
    puts stderr "phase1: $message"
    exit 1
}
