#-------------------------------------------------------------------------------
# cycle.tcl   phase timeline and VRECT gain over a cycle
#-------------------------------------------------------------------------------
namespace eval cycle {
    # Bias nodes printed around the phase changes by whole and cycle: label,
    # how, ngspice expression. ib1 is read as the voltage of guro_rect's
    # input diode, which it sets.
    variable probes {
        swing  peak  {v(rfp) - v(rfn)}
        ib1    mean  {v(xdut.ib1)}
        gate   mean  {v(xdut.xrect.vgn)}
        drain  mean  {(v(xdut.xrect.s1p) + v(xdut.xrect.s1n)) / 2}
        clamp  mean  {(v(xdut.xrect.kp) + v(xdut.xrect.kn)) / 2}
        y1     mean  {v(xdut.y1)}
    }
}

#---- timeline -----------------------------------------------------------------
# Edges of a decision waveform through zero, as a list of {time rise|fall}.
# TABLE is {times values}, as spice::table returns it for one vector. A
# waveform that starts above zero is taken to start in Phase 2 and gets a
# rise at its first time.
proc cycle::edges {table} {
    if {[llength $table] != 2} {
        error "cycle: a decision needs times and values, got [llength $table] columns"
    }
    lassign $table times values
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "cycle: the decision holds [llength $times] times against [llength $values] values"
    }
    foreach value [concat $times $values] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "cycle: the decision holds '$value'"
        }
    }
    set edges {}
    if {[lindex $values 0] > 0} {
        lappend edges [list [lindex $times 0] rise]
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 <= 0 && $v1 > 0) || ($v0 > 0 && $v1 <= 0)} {
            set time [expr {$t0 + (0.0 - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend edges [list $time [expr {$v1 > 0 ? "rise" : "fall"}]]
        }
    }
    return $edges
}

#---- gain ---------------------------------------------------------------------
# Change of VRECT over the first whole cycle (first Phase-2 entry to the
# next), or over the window from the first entry to its end where Phase 2
# holds throughout. A window that ends in Phase 1 after an exit holds no
# whole cycle and is an error. Returns a dict: kind (cycle or held), entry,
# exit and next (times, "" where absent) and gain (V).
proc cycle::gain {edges vrect} {
    set entry ""
    set exit ""
    set next ""
    foreach edge $edges {
        lassign $edge time kind
        if {$entry eq ""} {
            if {$kind eq "rise"} { set entry $time }
        } elseif {$exit eq ""} {
            if {$kind eq "fall"} { set exit $time }
        } elseif {$kind eq "rise"} {
            set next $time
            break
        }
    }
    if {$entry eq ""} {
        error "cycle: the circuit never enters Phase 2"
    }
    lassign $vrect times values
    set end [lindex $times end]
    if {$exit ne "" && $next eq ""} {
        error "cycle: Phase 2 ends at [format %.3g $exit] s but no second entry comes before [format %.3g $end] s"
    }
    set start [cycle::value_at $vrect $entry]
    if {$next ne ""} {
        set kind cycle
        set stop [cycle::value_at $vrect $next]
    } else {
        set kind held
        set stop [lindex $values end]
    }
    return [dict create kind $kind entry $entry exit $exit next $next \
                gain [expr {$stop - $start}]]
}

# Value of a {times values} table at TIME, interpolated.
proc cycle::value_at {table time} {
    lassign $table times values
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "cycle: the table holds [llength $times] times against [llength $values] values"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "cycle: $time s lies outside the table"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

#---- levels around the phase changes ------------------------------------------
# Mean of a {times values} table from FROM to TO by the trapezoidal rule,
# or its largest magnitude where HOW is peak.
proc cycle::level {table from to {how mean}} {
    lassign $table times values
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "cycle: the table holds [llength $times] times against [llength $values] values"
    }
    if {$to <= $from} {
        error "cycle: the window $from to $to s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "cycle: the window $from to $to s lies outside the table"
    }
    if {$how ni {mean peak}} {
        error "cycle: a level is mean or peak, not $how"
    }
    set area 0.0
    set peak [expr {abs([cycle::value_at $table $from])}]
    set previous [list $from [cycle::value_at $table $from]]
    set inside {}
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inside [list $time $value]
        }
    }
    lappend inside [list $to [cycle::value_at $table $to]]
    foreach point $inside {
        lassign $previous t0 v0
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set peak [expr {max($peak, abs($v1))}]
        set previous $point
    }
    if {$how eq "peak"} {
        return $peak
    }
    return [expr {$area / ($to - $from)}]
}

# Phase changes of the edges as a list of {label time}: entry1, exit1,
# entry2 and so on.
proc cycle::events {edges} {
    set events {}
    set entries 0
    set exits 0
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq "rise"} {
            lappend events [list entry[incr entries] $time]
        } elseif {$entries > 0} {
            lappend events [list exit[incr exits] $time]
        }
    }
    return $events
}

#---- bias probes --------------------------------------------------------------
# PROBES is a flat list of label, how (mean or peak) and ngspice expression.
# Control lines that write each probe to DIR/NAME_LABEL.txt.
proc cycle::probe_lines {probes dir name} {
    set lines {}
    foreach {label how expression} $probes {
        lappend lines "let probe_$label = $expression"
        lappend lines "wrdata [file join $dir ${name}_$label.txt] probe_$label"
    }
    return $lines
}

# Each probe over the WINDOW before the first entry (its first-Phase-1
# level) and over the WINDOW that ends 100 ns after each event, with the
# difference from the first-Phase-1 level, in mV, as a list of names and
# values. An event whose window runs past the end of the run gives the
# value "ends" in place of a number.
proc cycle::levels {probes dir name events window} {
    set entry [lindex [lsearch -index 0 -inline $events entry1] 1]
    if {$entry eq ""} {
        error "cycle: no first entry to refer the levels to"
    }
    set result {}
    foreach {label how expression} $probes {
        set table [spice::table [file join $dir ${name}_$label.txt] 1]
        # An entry that comes at once from the preset leaves no Phase-1
        # window, so the shifts have no reference and are said to have none.
        set start [expr {$entry - 10e-9 - $window}]
        if {$start < [lindex $table 0 0]} {
            set first ""
            lappend result ${label}_phase1_mv early
        } else {
            set first [cycle::level $table $start [expr {$entry - 10e-9}] $how]
            lappend result ${label}_phase1_mv [expr {$first * 1e3}]
        }
        foreach event $events {
            lassign $event which time
            set to [expr {$time + 100e-9}]
            if {$to > [lindex $table 0 end]} {
                lappend result ${label}_${which}_mv ends ${label}_${which}_shift_mv ends
                continue
            }
            set level [cycle::level $table [expr {$to - $window}] $to $how]
            lappend result ${label}_${which}_mv [expr {$level * 1e3}]
            if {$first eq ""} {
                lappend result ${label}_${which}_shift_mv early
            } else {
                lappend result ${label}_${which}_shift_mv [expr {($level - $first) * 1e3}]
            }
        }
    }
    return $result
}

proc cycle::print_levels {levels} {
    foreach {name value} $levels {
        if {$value eq "ends"} {
            puts "$name: the run ends before 100 ns after the phase change"
        } elseif {$value eq "early"} {
            puts "$name: the first entry leaves no Phase-1 window before it"
        } else {
            spice::print $name $value
        }
    }
}

# Node voltages that the probes read, for .save
proc cycle::probe_saves {probes} {
    set saves {}
    foreach {label how expression} $probes {
        foreach node [regexp -all -inline {v\([^)]+\)} $expression] {
            if {$node ni $saves} {
                lappend saves $node
            }
        }
    }
    return [join $saves]
}
