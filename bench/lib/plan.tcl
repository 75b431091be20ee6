#-------------------------------------------------------------------------------
# plan.tcl   tuning code chosen by Phase-1 charging
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] spice.tcl]

namespace eval plan {
    # The tank and its bias nodes must settle before the charging is read:
    # a drift of the stage-1 gate bias under the carrier once took the tank
    # to a low state about 1.2 us into the run. The figure is the average of
    # the last 200 ns, and its change from the 200 ns before shows whether
    # the run has settled.
    variable tstop 1.2e-6
    variable span  200e-9
}

#---- candidates ---------------------------------------------------------------
# The two codes whose resonances lie nearest FREQ, nearest first. The
# resonance at the operating swing differs from the AC one by up to a code,
# so the production trim's choice is one of these two.
proc plan::candidates {freq resonances} {
    if {![spice::number $freq]} {
        error "plan: frequency '$freq' is not a number"
    }
    if {[llength $resonances] < 2} {
        error "plan: [llength $resonances] resonances, needs at least 2"
    }
    set ranked {}
    set code 0
    foreach resonance $resonances {
        if {![spice::number $resonance]} {
            error "plan: resonance of code $code is '$resonance'"
        }
        lappend ranked [list [expr {abs($freq - $resonance)}] $code]
        incr code
    }
    set ranked [lsort -real -index 0 [lsort -integer -index 1 $ranked]]
    return [lmap entry [lrange $ranked 0 1] {lindex $entry 1}]
}

#---- choice -------------------------------------------------------------------
# Code of the larger Phase-1 charging in a dict from code to current. A tie
# goes to the lower code.
proc plan::pick {charges} {
    if {[dict size $charges] == 0} {
        error "plan: no charging figures to choose from"
    }
    set best {}
    foreach code [lsort -integer [dict keys $charges]] {
        set current [dict get $charges $code]
        if {![spice::number $current]} {
            error "plan: charging of code $code is '$current'"
        }
        if {$best eq {} || $current > [dict get $charges $best]} {
            set best $code
        }
    }
    return $best
}

# Phase-1 net charging of C1 at 0.60 V for CODE at FREQ, as a dict: current
# (the last window, uA) and change (from the window before it, uA).
proc plan::charge {name freq code} {
    variable tstop
    variable span
    lassign [rf::windows $freq $tstop $span] from1 to1 from2 to2
    set control [join [list \
        "meas tran iprevious avg i(vc1) from=$from1 to=$to1" \
        "meas tran icharge avg i(vc1) from=$from2 to=$to2" \
        "echo \"iprevious = \$&iprevious\"" \
        "echo \"icharge = \$&icharge\""] \n]
    set deck [rf::deck [dict create frf $freq prf_dbm [rf::power] code $code \
                 vc1 0.60 vrect 1.2 phase 0 tstop $tstop control $control]]
    set figures [spice::figures [spice::run $name $deck {iprevious icharge}]]
    set current  [expr {[spice::figure $figures icharge] * 1e6}]
    set previous [expr {[spice::figure $figures iprevious] * 1e6}]
    return [dict create current $current change [expr {$current - $previous}]]
}

# Runs Phase 1 at FREQ with both candidate codes and returns a dict: charges
# and changes (code to uA, in the order run) and code (the one chosen).
proc plan::choose {name freq resonances} {
    set charges [dict create]
    set changes [dict create]
    foreach code [plan::candidates $freq $resonances] {
        set run [plan::charge ${name}_code$code $freq $code]
        dict set charges $code [dict get $run current]
        dict set changes $code [dict get $run change]
    }
    return [dict create charges $charges changes $changes code [plan::pick $charges]]
}
