#-------------------------------------------------------------------------------
# whole.tcl   whole circuit, Phase-2 entry from VH less 2 mV
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]
source [file join [file dirname [info script]] lib cycle.tcl]

set threshold 4
set tstop     1.6e-6
set window    20e-9

# VH without the carrier, with VC1 driven along the entry run's own VC1 up to
# UNTIL, so that the filter, divider and comparator see the same history and
# their lag cancels. The waveform is sampled every four carrier periods, at
# one phase of the carrier's ripple, and driven through 1 Ohm as in the block
# benches. A linear ramp through 1 kOhm read the threshold 1.8 mV low, from
# its rounded start alone (GURO design failures, 2.8).
proc replay_threshold {name code threshold vc1_file until period} {
    set dir [spice::workdir]
    set points [rf::samples $vc1_file $until [expr {4 * $period}]]
    set control [join [list \
        "let vdecision = v(xdut.phase) - 0.5 * v(vc1)" \
        "wrdata [file join $dir ${name}_vc1.txt] v(vc1)" \
        "wrdata [file join $dir ${name}_phase.txt] vdecision"] \n]
    set deck [rf::top_deck [dict create frf 2.44e9 rf_on 0 code $code \
                 threshold $threshold vc1_drive [rf::pwl $points] \
                 drive_ohms 1 tstop $until step 1n control $control]]
    spice::run $name $deck
    set time [rf::crossing [file join $dir ${name}_phase.txt] 0.0 rise]
    return [rf::value_at [file join $dir ${name}_vc1.txt] $time]
}

if {[catch {
    set plan [rf::plan whole $threshold $band_low $band_high]
    dict with plan {}

    #---- entry from VH less 2 mV ----------------------------------------------
    # Phase 2 starts when S1's gate has fallen to 0.12 V and the swing is at
    # least 0.3 V peak differential.
    # The run stops 0.2 us after S1's gate has passed 0.12 V, which leaves
    # the swing many carrier cycles and the replay below room for a shift of
    # several mV; a run without an entry goes on to the end.
    set dir [spice::workdir]
    set before "stop when v(xdut.p1) < 0.12"
    set control [join [list \
        "let tlast = time\[length(time) - 1\]" \
        "if tlast < [expr {0.999 * $tstop}]" \
        "  let tmore = tlast + 200n" \
        "  delete all" \
        "  stop when time > \$&tmore" \
        "  resume" \
        "end" \
        "let vd = v(rfp) - v(rfn)" \
        "let vdecision = v(xdut.phase) - 0.5 * v(vc1)" \
        "wrdata [file join $dir whole_s1.txt] v(xdut.p1)" \
        "wrdata [file join $dir whole_swing.txt] vd" \
        "wrdata [file join $dir whole_decision.txt] vdecision" \
        "wrdata [file join $dir whole_vc1.txt] v(vc1)" \
        {*}[cycle::probe_lines $cycle::probes $dir whole]] \n]
    set deck [rf::top_deck [dict create frf $worst prf_dbm [rf::power] code $code \
                 threshold $threshold vc1_start [expr {$vh - 0.002}] tstop $tstop \
                 save "v(xdut.p1) [cycle::probe_saves $cycle::probes]" \
                 before $before control $control]]
    spice::run whole_entry $deck
    set closed [rf::crossing [file join $dir whole_s1.txt] 0.12 fall]
    set above [expr {min([rf::crossing [file join $dir whole_swing.txt] 0.3 rise $closed],
                         [rf::crossing [file join $dir whole_swing.txt] -0.3 fall $closed])}]

    #---- threshold under the carrier ------------------------------------------
    # VC1 at the decision less the no-carrier VH read along the same VC1
    # waveform, so that only the carrier's effect on the threshold remains.
    set decided [rf::crossing [file join $dir whole_decision.txt] 0.0 rise]
    set vc1_decided [rf::value_at [file join $dir whole_vc1.txt] $decided]
    set before [expr {$decided - 0.2e-6}]
    set slope 0.0
    if {$before > 0} {
        set slope [expr {($vc1_decided - [rf::value_at [file join $dir whole_vc1.txt] $before])
                         / ($decided - $before)}]
    }
    spice::print vh_v $vh
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print code $code %d
    spice::print vc1_slope_mv_us [expr {$slope * 1e-3}]
    spice::print t_decision_us [expr {$decided * 1e6}]
    spice::print vc1_decision_less_vh_mv [expr {($vc1_decided - $vh) * 1e3}]
    # A decision within 0.2 us of the start, or before VC1 has risen, shows
    # a threshold under the carrier at or below VC1 at that moment, so VC1
    # less the slow-ramp VH is printed as the shift, a bound of its size.
    if {$slope > 0} {
        set until [expr {min($decided + 0.3e-6, [rf::last_time [file join $dir whole_vc1.txt]])}]
        set vh_replay [replay_threshold whole_replay $code $threshold \
                          [file join $dir whole_vc1.txt] $until [expr {1.0 / $worst}]]
        spice::print vh_replay_v $vh_replay
        spice::print vh_carrier_shift_mv [expr {($vc1_decided - $vh_replay) * 1e3}]
    } else {
        puts "whole: the decision comes before VC1 rises, so the shift is VC1 at the decision less the slow-ramp VH"
        spice::print vh_carrier_shift_mv [expr {($vc1_decided - $vh) * 1e3}]
    }
    spice::print t_s1_closed_us [expr {$closed * 1e6}]
    spice::print t_phase2_us [expr {$above * 1e6}]

    #---- bias after the entry -------------------------------------------------
    set edges [cycle::edges [spice::table [file join $dir whole_decision.txt] 1]]
    cycle::print_levels [cycle::levels $cycle::probes $dir whole [cycle::events $edges] $window]
} message]} {
    puts stderr "whole: $message"
    exit 1
}
