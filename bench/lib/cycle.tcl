#-------------------------------------------------------------------------------
# cycle.tcl   phase timeline and VRECT gain over a cycle
#-------------------------------------------------------------------------------
namespace eval cycle {}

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
