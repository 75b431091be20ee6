#-------------------------------------------------------------------------------
# oscillation.tcl   Phase-2 start-up from a 10 mV kick, band-edge codes
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set tstop     200e-9
set kick      0.65m
set ib1_low   35n
set tails     {xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmt9 xmt10}

proc drain {device} {
    return "@m.xdut.xrect.$device.msky130_fd_pr__nfet_01v8_lvt\[id\]"
}

# The tail node sits above VSS at rest, so every tail device conducts forward.

#---- one start ----------------------------------------------------------------
# No .ic on the tank: the operating point is solved with the tank at rest and
# the kick on the antenna's own source puts 81 uA in the loop at 1 ns, which
# is 10 mV on the tank. The idle current is read before the kick.
proc start {name freq code {ib1 {}}} {
    global tstop kick tails
    set tail [join [lmap device $tails {format "abs(%s)" [drain $device]}] " + "]
    set lines {}
    lappend lines "let vd = v(rfp) - v(rfn)"
    lappend lines "let itail = $tail"
    lappend lines "meas tran idle avg itail from=0 to=0.9n"
    lappend lines "echo \"idle = \$&idle\""
    foreach {label from to} {e100 95n 100n e150 145n 150n e200 190n 200n} {
        lappend lines "meas tran ${label}pos max vd from=$from to=$to"
        lappend lines "meas tran ${label}neg min vd from=$from to=$to"
        lappend lines "echo \"${label}pos = \$&${label}pos\""
        lappend lines "echo \"${label}neg = \$&${label}neg\""
    }
    set deck [rf::deck [dict create frf $freq rf_on 0 kick $kick code $code \
                 vc1 0.52 vrect 1.2 phase 1 tstop $tstop ib1 $ib1 \
                 save [join [lmap device $tails {drain $device}]] \
                 control [join $lines \n]]]
    set measures {idle e100pos e100neg e150pos e150neg e200pos e200neg}
    set figures [spice::figures [spice::run $name $deck $measures]]
    set result [dict create idle [expr {[spice::figure $figures idle] * 1e6}]]
    foreach label {e100 e150 e200} {
        set top    [spice::figure $figures ${label}pos]
        set bottom [spice::figure $figures ${label}neg]
        dict set result $label [expr {max($top, -$bottom)}]
    }
    return $result
}

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] oscillation_codes] $rf::step]

    #---- both band edges ----------------------------------------------------------
    set envelopes {}
    set weakest {}
    foreach {label freq} [list 2400 $band_low 2480 $band_high] {
        set code [tank::best_code $freq $resonances]
        set result [start oscillation_$label $freq $code]
        spice::print code_$label $code %d
        foreach time {100 150 200} {
            spice::print vdiff_${time}ns_${label}_v [dict get $result e$time]
        }
        spice::print pair_idle_${label}_ua [dict get $result idle]
        set envelope [dict get $result e200]
        if {$weakest eq {} || $envelope < [lindex $weakest 2]} {
            set weakest [list $freq $code $envelope]
        }
        lappend envelopes $envelope
    }
    spice::print vdiff_pk_v [rf::worst $envelopes min]

    #---- ib1 30% low at the slow cold corner --------------------------------------
    # guro_rect's ib1 comes from a bench source at the weaker edge's code.
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) eq "ss_cold"} {
        lassign $weakest freq code
        set result [start oscillation_ib1_low $freq $code $ib1_low]
        spice::print vdiff_100ns_ib1_low_v [dict get $result e100]
        spice::print pair_idle_ib1_low_ua [dict get $result idle]
        spice::print vdiff_pk_ib1_low_v [dict get $result e200]
    }
} message]} {
    puts stderr "oscillation: $message"
    exit 1
}
