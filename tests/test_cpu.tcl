#-------------------------------------------------------------------------------
# test_cpu.tcl   CPU minutes of the sign-off runs
#-------------------------------------------------------------------------------
source [file join $root .ci cpu.tcl]

#---- a run tree ---------------------------------------------------------------
# Written afresh under a temporary folder: phase1 has two command runs of
# 120 and 60 s, trim one of 30 s, and control one plain deck whose files lie
# 45 s apart.
proc cpu_tree {name layout} {
    set base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] guro_cpu_[pid]_$name]
    file delete -force $base
    foreach {path content} $layout {
        set file [file join $base $path]
        file mkdir [file dirname $file]
        set handle [open $file w]
        puts $handle $content
        close $handle
    }
    return $base
}

set tree [cpu_tree known {
    guro/spec/phase1/tt/cpu_seconds       120
    guro/spec/phase1/ss_cold/cpu_seconds  60.0
    guro/spec/trim/tt/cpu_seconds         30
    guro/spec/control/tt/cells.spice      x
    guro/spec/control/tt/run.log          x
}]
file mtime [file join $tree guro/spec/control/tt/cells.spice] 1000000
file mtime [file join $tree guro/spec/control/tt/run.log] 1000045

near cpu_phase1_sum   {lindex [dict get [cpu::benches $tree] phase1] 0} 180.0 1e-9
same cpu_phase1_runs  {lindex [dict get [cpu::benches $tree] phase1] 1} 2
near cpu_deck_wall    {lindex [dict get [cpu::benches $tree] control] 0} 45.0 1e-9
same cpu_deck_counted {lindex [dict get [cpu::benches $tree] control] 2} 1
same cpu_order        {lmap line [lrange [split [cpu::report $tree] \n] 0 2] {lindex $line 0}} {phase1 control trim}
near cpu_sum_line     {lindex [lindex [split [cpu::report $tree] \n] end] 1} 4.25 0.02

# The other order of sizes: trim now the largest
set swapped [cpu_tree swapped {
    guro/spec/phase1/tt/cpu_seconds  10
    guro/spec/trim/tt/cpu_seconds    300
}]
same cpu_order_swapped {lmap line [lrange [split [cpu::report $swapped] \n] 0 1] {lindex $line 0}} {trim phase1}

#---- inputs that must fail ----------------------------------------------------
set garbled [cpu_tree garbled {guro/spec/phase1/tt/cpu_seconds "1m2s"}]
fails cpu_garbled  {cpu::benches $garbled} "*holds*"
set bare [cpu_tree bare {guro/spec/phase1/tt/command.log done}]
fails cpu_no_record {cpu::benches $bare} "*neither*"
set empty [cpu_tree empty {guro/other/readme x}]
fails cpu_no_runs  {cpu::benches $empty} "*no bench runs*"
fails cpu_no_root  {cpu::benches [file join $empty absent]} "*no folder*"

foreach base [list $tree $swapped $garbled $bare $empty] {
    file delete -force $base
}
