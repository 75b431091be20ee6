#-------------------------------------------------------------------------------
# tank.tcl   tank resonances and tuning-code coverage
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] spice.tcl]

namespace eval tank {
    variable codes_all {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

#---- input checks -------------------------------------------------------------
proc tank::numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "tank: $name holds [llength $values] values, needs at least $least"
    }
    foreach value $values {
        if {![spice::number $value]} {
            error "tank: $name holds '$value'"
        }
    }
}

proc tank::band {low high} {
    tank::numbers band [list $low $high] 2
    if {$high <= $low} {
        error "tank: band $low to $high is empty"
    }
}

#---- peak ---------------------------------------------------------------------
# Frequency of the largest magnitude, refined by the parabola through the
# greatest sample and its two neighbours. The sweep need not be even.
proc tank::peak {freqs mags} {
    tank::numbers frequencies $freqs 3
    tank::numbers magnitudes $mags 3
    if {[llength $freqs] != [llength $mags]} {
        error "tank: [llength $freqs] frequencies against [llength $mags] magnitudes"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "tank: frequencies do not rise at point $i"
        }
    }

    set top 0
    for {set i 1} {$i < [llength $mags]} {incr i} {
        if {[lindex $mags $i] > [lindex $mags $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $mags] - 1} {
        error "tank: no interior peak (largest value at point $top of [llength $mags])"
    }

    lassign [lrange $freqs [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $mags  [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set slope0 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope1 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope1 - $slope0) / ($x2 - $x0)}]
    if {$curvature >= 0} {
        return $x1
    }
    return [expr {($x0 + $x1) / 2.0 - $slope0 / (2.0 * $curvature)}]
}

# Loaded Q from the two points where the magnitude falls to 1/sqrt(2) of
# its largest sample, each found by linear interpolation.
proc tank::quality {freqs mags} {
    set centre [tank::peak $freqs $mags]
    set top [lsearch -exact -real $mags [tcl::mathfunc::max {*}$mags]]
    set level [expr {[lindex $mags $top] / sqrt(2.0)}]

    set lower ""
    for {set i $top} {$i > 0} {incr i -1} {
        set y0 [lindex $mags [expr {$i - 1}]]
        set y1 [lindex $mags $i]
        if {$y0 <= $level && $y1 > $level} {
            set x0 [lindex $freqs [expr {$i - 1}]]
            set x1 [lindex $freqs $i]
            set lower [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            break
        }
    }
    set upper ""
    for {set i $top} {$i < [llength $mags] - 1} {incr i} {
        set y0 [lindex $mags $i]
        set y1 [lindex $mags [expr {$i + 1}]]
        if {$y0 > $level && $y1 <= $level} {
            set x0 [lindex $freqs $i]
            set x1 [lindex $freqs [expr {$i + 1}]]
            set upper [expr {$x0 + ($y0 - $level) * ($x1 - $x0) / ($y0 - $y1)}]
            break
        }
    }
    if {$lower eq "" || $upper eq ""} {
        error "tank: the sweep does not hold both -3 dB points"
    }
    return [expr {$centre / ($upper - $lower)}]
}

#---- coverage of the band -----------------------------------------------------
# Distance from each candidate frequency to its nearest resonance. The
# farthest in-band point is a band edge or a midpoint between neighbours.
proc tank::nearest {freq resonances} {
    set best ""
    foreach resonance $resonances {
        set distance [expr {abs($freq - $resonance)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
        }
    }
    return $best
}

proc tank::candidates {resonances low high} {
    set points [list $low $high]
    set sorted [lsort -real $resonances]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set middle [expr {([lindex $sorted [expr {$i - 1}]] + [lindex $sorted $i]) / 2.0}]
        if {$middle > $low && $middle < $high} {
            lappend points $middle
        }
    }
    return [lsort -real $points]
}

proc tank::worst_frequency {resonances low high} {
    tank::numbers resonances $resonances
    tank::band $low $high
    set worst ""
    set largest -1.0
    foreach point [tank::candidates $resonances $low $high] {
        set distance [tank::nearest $point $resonances]
        if {$distance > $largest} {
            set largest $distance
            set worst $point
        }
    }
    return $worst
}

proc tank::gap {resonances low high} {
    set worst [tank::worst_frequency $resonances $low $high]
    return [tank::nearest $worst $resonances]
}

# Largest distance between neighbouring resonances where the pair's span
# reaches into the band
proc tank::band_step {resonances low high} {
    tank::numbers resonances $resonances 2
    tank::band $low $high
    set sorted [lsort -real $resonances]
    set largest ""
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set below [lindex $sorted [expr {$i - 1}]]
        set above [lindex $sorted $i]
        if {$above > $low && $below < $high} {
            set step [expr {$above - $below}]
            if {$largest eq "" || $step > $largest} {
                set largest $step
            }
        }
    }
    if {$largest eq ""} {
        error "tank: no two neighbouring resonances span part of the band"
    }
    return $largest
}

# Resonances as a transient of time step STEP shows them: the trapezoidal
# rule resonates an LC tank at atan(pi f h) / (pi h), 4.8 MHz below f at
# 2.44 GHz and 10 ps. The transient benches choose their worst frequency
# and codes from these, so that a code is not picked for a resonance that
# the run does not have.
proc tank::warp {resonances step} {
    tank::numbers resonances $resonances
    if {![string is double -strict $step] || $step <= 0} {
        error "tank: time step must be a positive number, not '$step'"
    }
    set pi [expr {acos(-1.0)}]
    return [lmap f $resonances {expr {atan($pi * $f * $step) / ($pi * $step)}}]
}

proc tank::best_code {freq resonances} {
    tank::numbers frequency [list $freq]
    tank::numbers resonances $resonances
    set best 0
    for {set code 1} {$code < [llength $resonances]} {incr code} {
        set distance [expr {abs($freq - [lindex $resonances $code])}]
        if {$distance < abs($freq - [lindex $resonances $best])} {
            set best $code
        }
    }
    return $best
}

#---- Phase-1 operating point --------------------------------------------------
# VC1 at VH and VRECT at its operating point, each through 10 Ohm, VAUX at
# the strap level of a trim 1, and the threshold trim at code 0. The
# comparator holds phase low at this VC1, and the nodeset only helps the
# solver.
proc tank::phase1 {} {
    return [join {
        "vc1s  vc1h  0      dc 0.60"
        "rc1s  vc1h  vc1    10"
        "vrs   vrh   0      dc 1.2"
        "rrs   vrh   vrect  10"
        "vths  thl   0      dc 0"
        "rth0  thl   th0    1k"
        "rth1  thl   th1    1k"
        "rth2  thl   th2    1k"
        "vauxs vauxh 0      dc 1.2"
        "rauxs vauxh vaux   10k"
        ".nodeset v(xdut.phase)=0"
    } \n]
}

#---- AC sweep of every code ---------------------------------------------------
# Runs the antenna and the top level at each code in one deck. EXTRA holds
# the bench's own lines: the operating point and anything else it needs.
# CODES narrows the sweep, and HEADER replaces the corner's model header.
# Returns a dict from code to {freqs tank_mags}.
proc tank::sweep {extra {name tank_codes} {codes {}} {header {}}} {
    variable codes_all
    set dir [spice::workdir]
    if {[llength $codes] == 0} {
        set codes $codes_all
    }

    set deck {}
    lappend deck "* $name   AC sweep of tuning codes"
    lappend deck [spice::preamble]
    lappend deck ".param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0"
    lappend deck "xant  rfp rfn 0 antenna"
    lappend deck "xdut  rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 guro"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend deck "vt$bit  drive$bit 0 dc 0"
        lappend deck "rt$bit  drive$bit t$bit 1k"
    }
    lappend deck $extra

    lappend deck ".control"
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend deck "alter vt$bit dc = [expr {(($code >> $bit) & 1) ? 1.2 : 0.0}]"
        }
        lappend deck "ac dec 4000 1.9e9 3.1e9"
        lappend deck "let tank_mag = mag(v(rfp) - v(rfn))"
        lappend deck "wrdata [file join $dir ${name}_$code.txt] tank_mag"
    }
    lappend deck ".endc"
    lappend deck ".end"
    set text [join $deck \n]

    if {$header ne {}} {
        set original ".include [spice::env SIGNOFF_HEADER]\n"
        if {[string first $original $text] < 0} {
            error "tank: the deck does not include the corner header"
        }
        set text [string map [list $original ".include $header\n"] $text]
    }

    foreach old [glob -nocomplain [file join $dir ${name}_*.txt]] {
        file delete $old
    }
    spice::run $name $text

    set result [dict create]
    foreach code $codes {
        dict set result $code [spice::table [file join $dir ${name}_$code.txt] 1]
    }
    return $result
}

#---- MIM moved alone ----------------------------------------------------------
# Writes a copy of the corner header in which every cap_mim_m3_1 is FACTOR
# times its corner value, and returns its path. The kit's MIM is its area
# parameter times the plate size, so scaling that one parameter scales every
# plate exactly, whatever its size, and leaves every other device alone.
proc tank::mim_header {factor {name mim_moved}} {
    tank::numbers factor [list $factor]
    if {$factor <= 0 || $factor == 1.0} {
        error "tank: MIM factor $factor moves nothing"
    }
    set dir [spice::workdir]
    set handle [open [spice::env SIGNOFF_HEADER] r]
    set header [read $handle]
    close $handle

    set files [regexp -all -inline -line {^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$} $header]
    if {[llength $files] != 2} {
        error "tank: the corner header names [expr {[llength $files] / 2}] capacitor parameter files, not one"
    }
    set original [lindex $files 1]
    set handle [open $original r]
    set parameters [read $handle]
    close $handle

    set pattern {(?n)^\.param\s+sw_cap_mim_ca\s*=\s*(.+)$}
    if {[regexp -all $pattern $parameters] != 1} {
        error "tank: $original does not define sw_cap_mim_ca on one line"
    }
    regexp $pattern $parameters line value
    set value [string map {\{ "" \} ""} $value]
    set moved ".param sw_cap_mim_ca = \{$factor * ($value)\}"
    set parameters [string map [list $line $moved] $parameters]

    set copy [file join $dir ${name}_cap.spice]
    set handle [open $copy w]
    puts -nonewline $handle $parameters
    close $handle

    set header [string map [list $original $copy] $header]
    set path [file join $dir ${name}_header.spice]
    set handle [open $path w]
    puts -nonewline $handle $header
    close $handle
    return $path
}

# Share of the tank capacitance that does not follow the MIM, from the
# resonance before and after every MIM was scaled by FACTOR. The inductance
# stays, so 1/f^2 moves with the capacitance.
proc tank::fixed_share {base moved factor} {
    tank::numbers resonances [list $base $moved] 2
    tank::numbers factor [list $factor]
    if {$base <= 0 || $moved <= 0} {
        error "tank: resonances must be positive, got $base and $moved"
    }
    if {$factor <= 0 || abs($factor - 1.0) < 1e-6} {
        error "tank: MIM factor $factor moves nothing"
    }
    set change [expr {pow($base / $moved, 2) - 1.0}]
    return [expr {1.0 - $change / ($factor - 1.0)}]
}

proc tank::resonances {extra {name tank_codes}} {
    set sweep [tank::sweep $extra $name]
    set result {}
    dict for {code columns} $sweep {
        lassign $columns freqs mags
        lappend result [tank::peak $freqs $mags]
    }
    return $result
}

#---- waveforms ----------------------------------------------------------------
# TABLE is {times values}, as spice::table returns it for one vector.
proc tank::waveform {table} {
    if {[llength $table] != 2} {
        error "tank: a waveform needs times and values, got [llength $table] columns"
    }
    lassign $table times values
    tank::numbers times $times 2
    tank::numbers values $values 2
    if {[llength $times] != [llength $values]} {
        error "tank: [llength $times] times against [llength $values] values"
    }
    return $table
}

# Mean over the last WINDOW seconds, which leaves out the RF ripple
proc tank::settled {table window} {
    lassign [tank::waveform $table] times values
    set end [lindex $times end]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $end - $window} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2 || [lindex $times 0] > $end - $window} {
        error "tank: the waveform is shorter than the $window s window"
    }
    return [expr {$sum / $count}]
}

# Settled value of a quantity that decays towards it, from its means over
# three equal windows in a row. Where the changes shrink by a steady ratio
# between 0 and 0.9, the remaining geometric series is added to the last
# mean (Aitken's extrapolation); otherwise the last mean stands, since no
# single decay can be read from the windows.
proc tank::extrapolate {first second third} {
    tank::numbers means [list $first $second $third] 3
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    if {$early == 0.0} {
        return $third
    }
    set ratio [expr {$late / $early}]
    if {$ratio <= 0.0 || $ratio >= 0.9} {
        return $third
    }
    return [expr {$third + $late * $ratio / (1.0 - $ratio)}]
}

# First time the waveform rises through LEVEL, or "" when it never does
proc tank::rising_crossing {table level} {
    lassign [tank::waveform $table] times values
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after  [lindex $values $i]
        if {$before < $level && $after >= $level} {
            set start [lindex $times [expr {$i - 1}]]
            set stop  [lindex $times $i]
            return [expr {$start + ($level - $before) * ($stop - $start) / ($after - $before)}]
        }
    }
    return ""
}
