#-------------------------------------------------------------------------------
# switches.tcl   switch timing and charge measurements
#-------------------------------------------------------------------------------
namespace eval switches {}

#---- crossings ----------------------------------------------------------------
# Time at which VALUES first passes LEVEL in DIRECTION (rise or fall) after
# the time AFTER, by linear interpolation. A missing crossing is an error.
proc switches::crossing {times values level direction {after -1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "switches: need two equal columns of at least two samples"
    }
    if {$direction ni {rise fall}} {
        error "switches: direction must be rise or fall, not '$direction'"
    }
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $after} {
            set below_before [expr {$previous_value < $level}]
            set below_now    [expr {$value < $level}]
            if {($direction eq "rise" && $below_before && !$below_now)
                || ($direction eq "fall" && !$below_before && $below_now)} {
                set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
                set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
                if {$crossing >= $after} {
                    return $crossing
                }
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    error "switches: no $direction through $level after $after"
}

#---- switch drive -------------------------------------------------------------
# Source-gate voltage of a PMOS switch at every sample. The source is
# whichever channel end is higher at that instant.
proc switches::drive {side_a side_b gate} {
    set result {}
    foreach a $side_a b $side_b g $gate {
        lappend result [expr {max($a, $b) - $g}]
    }
    return $result
}

# Break-before-make gap: from the opening switch's drive falling through
# LEVEL to the closing switch's drive rising through it, both after AFTER.
# Positive when the first switch is off before the second conducts.
proc switches::gap {times opening closing level after} {
    set off [switches::crossing $times $opening $level fall $after]
    set on  [switches::crossing $times $closing $level rise $after]
    return [expr {$on - $off}]
}

#---- charge -------------------------------------------------------------------
# Trapezoidal integral of VALUES from FROM to TO; the window must lie
# inside the samples.
proc switches::integral {times values from to} {
    if {$from >= $to} {
        error "switches: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "switches: window $from to $to is outside the samples"
    }
    set sum 0.0
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set start [expr {max($previous_time, $from)}]
        set end   [expr {min($time, $to)}]
        if {$end > $start && $time > $previous_time} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set value_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set value_end   [expr {$previous_value + $slope * ($end - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($value_start + $value_end) * ($end - $start)}]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $sum
}

proc switches::average {times values from to} {
    return [expr {[switches::integral $times $values $from $to] / ($to - $from)}]
}

#---- worst case ---------------------------------------------------------------
# The least or the most of the figures of several runs.
proc switches::worst {kind values} {
    if {$kind ni {least most}} {
        error "switches: worst takes least or most, not '$kind'"
    }
    if {[llength $values] == 0} {
        error "switches: no figures to choose from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "switches: '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    return [expr {$kind eq "least" ? [lindex $sorted 0] : [lindex $sorted end]}]
}
