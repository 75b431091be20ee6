#-------------------------------------------------------------------------------
# spice.tcl   ngspice runs and result files for command benches
#-------------------------------------------------------------------------------
namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

#---- environment --------------------------------------------------------------
proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc spice::workdir {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    error "spice: SIGNOFF_DIR is not set; run this bench through signoff"
}

# Lines that every command-bench deck starts with: corner models, the
# signoff cells, the top level and the antenna.
proc spice::preamble {} {
    variable root
    set lines {}
    lappend lines ".include [spice::env SIGNOFF_HEADER]"
    lappend lines ".include [spice::env SIGNOFF_NETLIST]"
    lappend lines ".include $root/netlist/guro.spice"
    lappend lines ".include $root/bench/antenna.spice"
    return [join $lines \n]
}

#---- running ------------------------------------------------------------------
# Writes NAME.sp in the work folder, runs it, and returns the log. Any
# ngspice error, or a measure named in MUST that failed, is an error.
proc spice::run {name text {must {}}} {
    set dir [spice::workdir]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    # one thread a run: the benches run side by side
    regsub -all -line {^\.control$} $text ".control\nset num_threads=1" text
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status} {
        error "spice: ngspice failed on $name.sp ($message)"
    }
    spice::check $name $output
    foreach measure $must {
        if {[regexp "(?in)^\\s*$measure\\s*=\\s*failed" $output]
            || [regexp "(?in)measure.*$measure.*failed" $output]} {
            error "spice: $name.sp: measure $measure failed"
        }
    }
    return $output
}

#---- log check ----------------------------------------------------------------
# Any ngspice error in the log OUTPUT of NAME.sp is an error. A singular
# matrix that ngspice meets while it steps gmin or the sources towards the
# operating point is part of that search when, in the same run of notes
# and warnings, a stepping starts after it and completes; anywhere else, or
# where no stepping completes, it is an error.
proc spice::check {name output} {
    set kept {}
    set held {}
    set stepping 0
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*note:.*stepping completed} $line] && $stepping} {
            set held {}
            set stepping 0
        } elseif {[regexp -nocase {^\s*note: starting .*stepping} $line]} {
            set stepping [expr {[llength $held] > 0}]
        } elseif {[regexp -nocase {^\s*warning: singular matrix} $line]} {
            lappend held $line
            continue
        } elseif {![regexp -nocase {^\s*(note:|warning:|$)} $line]} {
            set kept [concat $kept $held]
            set held {}
            set stepping 0
        }
        lappend kept $line
    }
    set body [join [concat $kept $held] \n]
    foreach pattern {
        {(?n)^\s*Error[: ].*$}
        {(?in)^.*fatal.*$}
        {(?in)timestep too small}
        {(?in)singular matrix}
        {(?in)simulation\(s\) aborted}
        {(?in)no such vector}
    } {
        if {[regexp $pattern $body line]} {
            error "spice: $name.sp: [string trim $line]"
        }
    }
}

#---- results ------------------------------------------------------------------
# A finite number; Tcl alone also takes nan and inf.
proc spice::number {value} {
    return [expr {[string is double -strict $value]
                  && ![regexp -nocase {nan|inf} $value]}]
}

# Every "name = number" line of a log, as a dict; a later line wins.
proc spice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
            && [spice::number $value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc spice::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "spice: figure $key is missing"
    }
    return [dict get $figures $key]
}

# Reads a wrdata file into a list of columns; wrdata repeats the scale
# before every vector, so only the first scale is kept.
proc spice::table {file {vectors 1}} {
    if {![file exists $file]} {
        error "spice: no table $file"
    }
    set handle [open $file r]
    set columns {}
    set rows 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $vectors} {
            close $handle
            error "spice: $file row [expr {$rows + 1}] has [llength $fields] fields, not [expr {2 * $vectors}]"
        }
        set row [list [lindex $fields 0]]
        for {set i 1} {$i < [llength $fields]} {incr i 2} {
            lappend row [lindex $fields $i]
        }
        foreach value $row {
            if {![spice::number $value]} {
                close $handle
                error "spice: $file row [expr {$rows + 1}] holds '$value'"
            }
        }
        lappend columns $row
        incr rows
    }
    close $handle
    if {$rows == 0} {
        error "spice: $file is empty"
    }
    set result {}
    for {set c 0} {$c <= $vectors} {incr c} {
        set column {}
        foreach row $columns { lappend column [lindex $row $c] }
        lappend result $column
    }
    return $result
}

# Prints one figure in the form that signoff reads.
proc spice::print {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
