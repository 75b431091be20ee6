#-------------------------------------------------------------------------------
# envelope.tcl   cycle envelopes and step responses of the loops
#-------------------------------------------------------------------------------
namespace eval envelope {}

#---- input checks -------------------------------------------------------------
proc envelope::waveform {times values {least 3}} {
    if {[llength $times] != [llength $values]} {
        error "envelope: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < $least} {
        error "envelope: [llength $times] points, needs at least $least"
    }
    set previous ""
    foreach time $times value $values {
        foreach item [list $time $value] {
            if {![string is double -strict $item] || [regexp -nocase {nan|inf} $item]} {
                error "envelope: the waveform holds '$item'"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "envelope: times do not rise at $time s"
        }
        set previous $time
    }
}

#---- cycle envelope -----------------------------------------------------------
# Half the peak-to-peak value of each carrier cycle, with the cycles cut at
# the rising zero crossings. Returns {times amplitudes}, each time being the
# middle of its cycle. A cycle shorter than a third of the longest one seen
# so far is a crossing from noise and is merged into the next.
proc envelope::cycles {times values} {
    envelope::waveform $times $values
    set edges {}
    set shortest 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set edge [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            if {[llength $edges] > 0 && $edge - [lindex $edges end] < $shortest} {
                continue
            }
            if {[llength $edges] > 0} {
                set shortest [expr {max($shortest, ($edge - [lindex $edges end]) / 3.0)}]
            }
            lappend edges $edge
        }
    }
    if {[llength $edges] < 3} {
        error "envelope: [llength $edges] rising zero crossings, too few for a cycle envelope"
    }

    set middles {}
    set amplitudes {}
    set index 0
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set start [lindex $edges [expr {$k - 1}]]
        set stop  [lindex $edges $k]
        set high ""
        set low ""
        while {$index < [llength $times] && [lindex $times $index] < $start} {
            incr index
        }
        set i $index
        while {$i < [llength $times] && [lindex $times $i] <= $stop} {
            set value [lindex $values $i]
            if {$high eq "" || $value > $high} { set high $value }
            if {$low eq "" || $value < $low} { set low $value }
            incr i
        }
        if {$high eq ""} continue
        lappend middles [expr {($start + $stop) / 2.0}]
        lappend amplitudes [expr {($high - $low) / 2.0}]
    }
    return [list $middles $amplitudes]
}

#---- step response ------------------------------------------------------------
# Response of a waveform (an envelope or a node voltage) to a step applied at
# STEP. The value before the step is the mean of the stretch just before it,
# and the final value is the mean of the last LAST fraction of the run after
# the step. Returns a dict:
#   initial final   means before the step and over the last stretch
#   overshoot_pct   largest excursion beyond the final value, away from the
#                   initial one, in percent of the step's change
#   settled         1 when every point of the last stretch lies within the
#                   band of the final value, else 0
#   ready           1 when every point of the stretch before the step lies
#                   within the band of the initial value, else 0
# BASIS sets what the band is a fraction of: "final" (the final value) or
# "step" (the change from the initial value).
proc envelope::step_response {times values step {band 0.02} {basis final} {last 0.25}} {
    envelope::waveform $times $values
    foreach {name value} [list step $step band $band last $last] {
        if {![string is double -strict $value]} {
            error "envelope: $name '$value' is not a number"
        }
    }
    if {$basis ni {final step}} {
        error "envelope: band basis must be final or step, not $basis"
    }
    if {$band <= 0 || $last <= 0 || $last >= 1} {
        error "envelope: band $band or last stretch $last out of range"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$step <= $start || $step >= $end} {
        error "envelope: the step at $step s lies outside the run ($start to $end s)"
    }

    # stretches before the step and at the end
    set before_from [expr {$step - ($step - $start) * $last}]
    set tail_from [expr {$end - ($end - $step) * $last}]
    set before {}
    set tail {}
    foreach time $times value $values {
        if {$time >= $before_from && $time < $step} { lappend before $value }
        if {$time >= $tail_from} { lappend tail $value }
    }
    if {[llength $before] < 2 || [llength $tail] < 2} {
        error "envelope: too few points before the step ([llength $before]) or at the end ([llength $tail])"
    }
    set initial [expr {[tcl::mathop::+ {*}$before] / double([llength $before])}]
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set change [expr {$final - $initial}]
    if {$change == 0.0} {
        error "envelope: the step does not move the response"
    }
    set sign [expr {$change > 0 ? 1.0 : -1.0}]

    set beyond 0.0
    foreach time $times value $values {
        if {$time > $step} {
            set beyond [expr {max($beyond, ($value - $final) * $sign)}]
        }
    }

    set width [expr {$band * ($basis eq "final" ? abs($final) : abs($change))}]
    set settled 1
    foreach value $tail {
        if {abs($value - $final) > $width} {
            set settled 0
            break
        }
    }
    set ready 1
    foreach value $before {
        if {abs($value - $initial) > $band * ($basis eq "final" ? abs($initial) : abs($change))} {
            set ready 0
            break
        }
    }
    return [dict create initial $initial final $final ready $ready \
                overshoot_pct [expr {100.0 * $beyond / abs($change)}] settled $settled]
}
