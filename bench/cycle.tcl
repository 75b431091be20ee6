#-------------------------------------------------------------------------------
# cycle.tcl   whole circuit over one Phase-2 to Phase-2 cycle
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set threshold 4
set tstop     8e-6

if {[catch {
    set plan [rf::plan cycle $threshold $band_low $band_high]
    dict with plan {}

    #---- one cycle from VH less 2 mV ------------------------------------------
    # The decision is read as phase against half of VC1, its own supply.
    set dir [spice::workdir]
    set control [join [list \
        "let decision = v(xdut.phase) - 0.5 * v(vc1)" \
        "wrdata [file join $dir cycle_decision.txt] decision" \
        "wrdata [file join $dir cycle_vrect.txt] v(vrect)" \
        "wrdata [file join $dir cycle_vc1.txt] v(vc1)"] \n]
    set deck [rf::top_deck [dict create frf $worst prf_dbm [rf::power] code $code \
                 threshold $threshold vc1_start [expr {$vh - 0.002}] tstop $tstop \
                 control $control]]
    spice::run cycle_run $deck

    set decision [file join $dir cycle_decision.txt]
    set entry1 [rf::crossing $decision 0.0 rise]
    set exit1  [rf::crossing $decision 0.0 fall $entry1]
    set entry2 [rf::crossing $decision 0.0 rise $exit1]
    set vrect1 [rf::value_at [file join $dir cycle_vrect.txt] $entry1]
    set vrect2 [rf::value_at [file join $dir cycle_vrect.txt] $entry2]
    set vl     [rf::value_at [file join $dir cycle_vc1.txt] $exit1]

    #---- timeline -------------------------------------------------------------
    spice::print vh_v $vh
    spice::print vl_v $vl
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print code $code %d
    spice::print t_entry1_us [expr {$entry1 * 1e6}]
    spice::print t_exit1_us  [expr {$exit1 * 1e6}]
    spice::print t_entry2_us [expr {$entry2 * 1e6}]
    spice::print vrect_entry1_v $vrect1
    spice::print vrect_entry2_v $vrect2
    spice::print vc2_gain_mv [expr {($vrect2 - $vrect1) * 1e3}]
} message]} {
    puts stderr "cycle: $message"
    exit 1
}
