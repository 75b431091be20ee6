#-------------------------------------------------------------------------------
# cpu.tcl   CPU minutes of each bench in a sign-off run
#-------------------------------------------------------------------------------
# Every run of a bench has a folder BUILD/.../spec/BENCH/POINT. A command
# bench started through bench/timed leaves cpu_seconds there. A plain deck,
# which signoff runs itself, is one ngspice process on one thread, so its
# time is read from its folder: cells.spice is written before the run and
# run.log at its end.

namespace eval cpu {}

proc cpu::mtime {file} {
    file stat $file info
    return $info(mtime)
}

# Seconds of one run folder and how they were found: {seconds cpu|wall}
proc cpu::run {folder} {
    set recorded [file join $folder cpu_seconds]
    if {[file exists $recorded]} {
        set handle [open $recorded r]
        set text [string trim [read $handle]]
        close $handle
        if {![string is double -strict $text] || $text < 0} {
            error "cpu: $recorded holds '$text'"
        }
        return [list $text cpu]
    }
    set start [file join $folder cells.spice]
    set end [file join $folder run.log]
    if {![file exists $start] || ![file exists $end]} {
        error "cpu: $folder holds neither cpu_seconds nor cells.spice and run.log"
    }
    return [list [expr {[cpu::mtime $end] - [cpu::mtime $start]}] wall]
}

# Every run folder under ROOT, as a list of {bench folder}
proc cpu::folders {root} {
    set found {}
    set queue [list $root]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        foreach child [lsort [glob -nocomplain -types d -directory $here *]] {
            if {[file tail [file dirname $child]] eq "spec"} {
                foreach point [lsort [glob -nocomplain -types d -directory $child *]] {
                    lappend found [list [file tail $child] $point]
                }
            } else {
                lappend queue $child
            }
        }
    }
    return $found
}

# A dict from bench to {seconds runs wall_runs}
proc cpu::benches {root} {
    if {![file isdirectory $root]} {
        error "cpu: no folder $root"
    }
    set folders [cpu::folders $root]
    if {[llength $folders] == 0} {
        error "cpu: no bench runs under $root"
    }
    set result [dict create]
    foreach entry $folders {
        lassign $entry bench folder
        lassign [cpu::run $folder] seconds how
        if {![dict exists $result $bench]} {
            dict set result $bench [list 0.0 0 0]
        }
        lassign [dict get $result $bench] total runs walls
        dict set result $bench [list [expr {$total + $seconds}] [incr runs] \
                                    [expr {$walls + ($how eq "wall")}]]
    }
    return $result
}

# Lines of the report, largest first, and the sum
proc cpu::report {root} {
    set benches [cpu::benches $root]
    set rows {}
    dict for {bench values} $benches {
        lappend rows [list $bench {*}$values]
    }
    set lines {}
    set sum 0.0
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row bench seconds runs walls
        set note [expr {$walls ? " ($walls of them timed by their files)" : ""}]
        lappend lines [format "  %-14s %7.1f CPU minutes in %d runs%s" $bench [expr {$seconds / 60.0}] $runs $note]
        set sum [expr {$sum + $seconds}]
    }
    lappend lines [format "  %-14s %7.1f CPU minutes" sum [expr {$sum / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh .ci/cpu.tcl BUILD_FOLDER"
        exit 2
    }
    if {[catch {puts [cpu::report [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
