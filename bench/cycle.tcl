#-------------------------------------------------------------------------------
# cycle.tcl   whole circuit over one Phase-2 to Phase-2 cycle
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]
source [file join [file dirname [info script]] lib cycle.tcl]

set threshold 4
# 6 us: the first exit comes near 3 us and C1 then needs about 1.3 us to
# climb back from VL to VH; the run stops 110 ns after the second entry, so
# that the bias probes can be read 100 ns after it
set tstop     6e-6
set window    20e-9

if {[catch {
    set plan [rf::plan cycle $threshold $band_low $band_high]
    dict with plan {}

    #---- one cycle from VH less 2 mV ------------------------------------------
    # The decision is read as phase against half of VC1, its own supply.
    # The run stops at the first entry, the exit and the second entry in
    # turn, and ends 50 ns after the second entry; the phase swings from
    # VSS to VC1, and 0.3 and 0.2 V lie either side of its midpoint.
    set dir [spice::workdir]
    set before "stop when v(xdut.phase) > 0.3"
    set next {}
    foreach condition {"v(xdut.phase) < 0.2" "v(xdut.phase) > 0.3"} {
        lappend next \
            "let tlast = time\[length(time) - 1\]" \
            "if tlast < [expr {0.999 * $tstop}]" \
            "  delete all" \
            "  stop when $condition" \
            "  resume" \
            "end"
    }
    lappend next \
        "let tlast = time\[length(time) - 1\]" \
        "if tlast < [expr {0.999 * $tstop}]" \
        "  let tmore = tlast + 110n" \
        "  delete all" \
        "  stop when time > \$&tmore" \
        "  resume" \
        "end"
    set control [join [concat $next [list \
        "let decision = v(xdut.phase) - 0.5 * v(vc1)" \
        "wrdata [file join $dir cycle_decision.txt] decision" \
        "wrdata [file join $dir cycle_vrect.txt] v(vrect)" \
        "wrdata [file join $dir cycle_vc1.txt] v(vc1)"] \
        [cycle::probe_lines $cycle::probes $dir cycle]] \n]
    set deck [rf::top_deck [dict create frf $worst prf_dbm [rf::power] code $code \
                 threshold $threshold vc1_start [expr {$vh - 0.002}] tstop $tstop \
                 save [cycle::probe_saves $cycle::probes] before $before control $control]]
    spice::run cycle_run $deck

    set vrect [spice::table [file join $dir cycle_vrect.txt] 1]
    set vc1   [spice::table [file join $dir cycle_vc1.txt] 1]
    set edges [cycle::edges [spice::table [file join $dir cycle_decision.txt] 1]]

    #---- bias around the phase changes ----------------------------------------
    # printed first, so that a run without a whole cycle still shows them
    cycle::print_levels [cycle::levels $cycle::probes $dir cycle [cycle::events $edges] $window]

    set result [cycle::gain $edges $vrect]
    dict with result {}

    #---- timeline -------------------------------------------------------------
    # kind 1 is a whole cycle, entry to entry; kind 0 is a Phase 2 that holds
    # VC1 above VL to the end of the window, judged over that window.
    spice::print vh_v $vh
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print code $code %d
    spice::print window_us [expr {$tstop * 1e6}]
    spice::print cycle_kind [expr {$kind eq "cycle"}] %d
    spice::print t_entry1_us [expr {$entry * 1e6}]
    if {$kind eq "cycle"} {
        puts "cycle: whole cycle from the first Phase-2 entry to the next"
        spice::print t_exit1_us [expr {$exit * 1e6}]
        spice::print vl_v [cycle::value_at $vc1 $exit]
        spice::print t_entry2_us [expr {$next * 1e6}]
        spice::print vrect_entry2_v [cycle::value_at $vrect $next]
    } else {
        puts "cycle: Phase 2 holds to the end of the window, gain taken over the window"
    }
    spice::print phase_edges [llength $edges] %d
    spice::print vrect_entry1_v [cycle::value_at $vrect $entry]
    spice::print vrect_end_v [lindex $vrect 1 end]
    spice::print vc1_end_v [lindex $vc1 1 end]
    spice::print vc2_gain_mv [expr {$gain * 1e3}]
} message]} {
    puts stderr "cycle: $message"
    exit 1
}
