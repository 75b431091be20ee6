#-------------------------------------------------------------------------------
# run.tcl   runs the project's own tests
#-------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set missed 0
set failures {}

#---- listed misses ------------------------------------------------------------
# A test named in tests/misses is a known failing case: it still runs and is
# reported, but does not fail the run.
set misses [dict create]
set handle [open [file join $root tests misses] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex [split $line] 0]
    dict set misses $name [string trim [string range $line [string length $name] end]]
}
close $handle

#---- checks -------------------------------------------------------------------
proc record {name ok detail} {
    global passed failed missed failures misses
    if {[dict exists $misses $name]} {
        if {$ok} {
            puts "PASS $name (listed as a miss; remove it from tests/misses)"
            incr failed
            lappend failures $name
        } else {
            puts "MISS $name: $detail ([dict get $misses $name])"
            incr missed
        }
        return
    }
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL $name: $detail"
    }
}

# near NAME SCRIPT EXPECTED TOLERANCE: the script's value within a relative
# tolerance of the expected one
proc near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} value]} {
        record $name 0 "error: $value"
        return
    }
    if {![string is double -strict $value]} {
        record $name 0 "not a number: $value"
        return
    }
    set error [expr {abs($value - $expected)}]
    set bound [expr {abs($expected) * $tolerance}]
    record $name [expr {$error <= $bound}] "got $value, expected $expected within [expr {$tolerance * 100}]%"
}

# same NAME SCRIPT EXPECTED: exact result
proc same {name script expected} {
    if {[catch {uplevel #0 $script} value]} {
        record $name 0 "error: $value"
        return
    }
    record $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

# fails NAME SCRIPT PATTERN: the script must raise an error matching PATTERN
proc fails {name script {pattern *}} {
    if {[catch {uplevel #0 $script} value]} {
        record $name [string match -nocase $pattern $value] "wrong error: $value"
    } else {
        record $name 0 "no error, returned $value"
    }
}

#---- tests --------------------------------------------------------------------
cd $root
foreach file [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    puts "---- [file tail $file]"
    if {[catch {source $file} message]} {
        record [file rootname [file tail $file]] 0 "could not run: $message"
    }
}

puts ""
if {$missed} {
    puts "$missed listed misses (tests/misses)"
}
if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
