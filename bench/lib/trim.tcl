#-------------------------------------------------------------------------------
# trim.tcl   threshold crossings, trim choice and divider lag
#-------------------------------------------------------------------------------
namespace eval trim {}

#---- crossings ----------------------------------------------------------------
# VC1 at the last sample before phase crosses half of VC1 on EDGE (rise or
# fall). Not interpolated: the top level's loads move VC1 at the edge itself
# (S1 shares C1 with Y1 on entry, S2 with Y2 on exit), and the threshold is
# where VC1 stood when the comparator turned. Samples before VC1 first
# passes ARM are skipped, because the comparator output
# only means something once the reference runs. A fall is searched only
# after the VC1 peak, so a ramp up and down gives VH and VL from one table.
proc trim::crossing {columns edge {arm 0.4}} {
    lassign $columns time vc1 phase
    if {[llength $vc1] < 2 || [llength $vc1] != [llength $phase]} {
        error "trim: table has no ramp"
    }
    if {$edge ni {rise fall}} {
        error "trim: edge must be rise or fall, not '$edge'"
    }
    set start -1
    set peak 0
    for {set i 0} {$i < [llength $vc1]} {incr i} {
        if {$start < 0 && [lindex $vc1 $i] >= $arm} { set start $i }
        if {[lindex $vc1 $i] > [lindex $vc1 $peak]} { set peak $i }
    }
    if {$start < 0} {
        error "trim: VC1 never reaches $arm V"
    }
    if {$edge eq "fall"} { set start $peak }
    for {set i [expr {$start + 1}]} {$i < [llength $vc1]} {incr i} {
        set v0 [lindex $vc1 [expr {$i - 1}]]
        set v1 [lindex $vc1 $i]
        set d0 [expr {[lindex $phase [expr {$i - 1}]] - 0.5 * $v0}]
        set d1 [expr {[lindex $phase $i] - 0.5 * $v1}]
        if {($edge eq "rise" && $d0 < 0 && $d1 >= 0)
            || ($edge eq "fall" && $d0 >= 0 && $d1 < 0)} {
            return $v0
        }
    }
    error "trim: no $edge of phase after VC1 reached $arm V"
}

#---- below VL -----------------------------------------------------------------
# Number of times phase rises again through half of VC1 after the first
# fall that follows the VC1 peak; an error when there is no such fall.
proc trim::returns {columns} {
    set vl [trim::crossing $columns fall]
    lassign $columns time vc1 phase
    set peak 0
    for {set i 0} {$i < [llength $vc1]} {incr i} {
        if {[lindex $vc1 $i] > [lindex $vc1 $peak]} { set peak $i }
    }
    set count 0
    set low 0
    for {set i [expr {$peak + 1}]} {$i < [llength $vc1]} {incr i} {
        set d [expr {[lindex $phase $i] - 0.5 * [lindex $vc1 $i]}]
        if {!$low} {
            if {$d < 0} { set low 1 }
        } elseif {$d >= 0} {
            incr count
            set low 0
        }
    }
    return $count
}

# Highest VC1 of a table
proc trim::peak {columns} {
    lassign $columns time vc1 phase
    if {[llength $vc1] < 2} {
        error "trim: table has no ramp"
    }
    return [tcl::mathfunc::max {*}$vc1]
}

# VC1 and phase at the end of the ramp
proc trim::floor {columns} {
    lassign $columns time vc1 phase
    if {[llength $vc1] < 2 || [llength $vc1] != [llength $phase]} {
        error "trim: table has no ramp"
    }
    return [list [lindex $vc1 end] [lindex $phase end]]
}

#---- trim choice --------------------------------------------------------------
# Code whose VH is nearest TARGET; VHS is a dict of code to VH. A tie goes
# to the lower code.
proc trim::choose {vhs target} {
    if {[dict size $vhs] == 0} {
        error "trim: no code has a VH"
    }
    set best {}
    foreach code [lsort -integer [dict keys $vhs]] {
        set vh [dict get $vhs $code]
        if {![string is double -strict $vh]} {
            error "trim: code $code has VH '$vh'"
        }
        set distance [expr {abs($vh - $target)}]
        if {$best eq "" || $distance < $bestDistance - 1e-12} {
            set best $code
            set bestDistance $distance
        }
    }
    return $best
}

#---- divider lag --------------------------------------------------------------
# Lag of vsense behind RATIO times VC1 at the moment VC1 passes LEVEL on a
# rising ramp, in seconds. Columns: time, vc1, vsense.
proc trim::lag {columns ratio level} {
    lassign $columns time vc1 vsense
    set target [expr {$ratio * $level}]
    set tideal {}
    set tsense {}
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        foreach {name column goal} [list tideal $vc1 $level tsense $vsense $target] {
            if {[set $name] ne ""} continue
            set a [lindex $column [expr {$i - 1}]]
            set b [lindex $column $i]
            if {$a < $goal && $b >= $goal} {
                set $name [expr {$t0 + ($t1 - $t0) * ($goal - $a) / ($b - $a)}]
            }
        }
    }
    if {$tideal eq "" || $tsense eq ""} {
        error "trim: the ramp does not pass $level V"
    }
    return [expr {$tsense - $tideal}]
}
