#-------------------------------------------------------------------------------
# stability.tcl   step responses of the amplitude loop and VRECT clamp
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]
source [file join [file dirname [info script]] lib envelope.tcl]

set carrier    2.44e9

# amplitude loop without carrier: start from the kick, then VC1 0.52 to 0.54 V
set off_step   300e-9
set off_stop   600e-9

# amplitude loop with carrier: -15 dBm, then 1 dB more
set on_step    250e-9
set on_stop    500e-9
set on_db      1.0

# clamp: 10 uA into C2, then 12 uA
set clamp_step 300e-6
set clamp_stop 500e-6

set band       0.02
set failures   {}

#---- amplitude loop -----------------------------------------------------------
# Phase 2 through the core, VC1 and VRECT held, the tank's differential
# voltage written out for the cycle envelope.
proc amplitude_run {name settings} {
    set dir [spice::workdir]
    set file [file join $dir $name.txt]
    set control [join [list \
        "let vd = v(rfp) - v(rfn)" \
        "wrdata $file vd"] \n]
    set deck [rf::deck [dict merge [dict create vrect 1.2 phase 1 \
                  control $control] $settings]]
    if {[dict exists $settings extra]} {
        set antenna "xant   rfp rfn 0 antenna"
        if {[string first $antenna $deck] < 0} {
            error "stability: the core deck has no antenna line to open"
        }
        set deck [string map [list $antenna [dict get $settings extra]] $deck]
    }
    file delete -force $file
    spice::run $name $deck
    return [spice::table $file 1]
}

# The carrier is raised by a second sine in series with the loop on each
# side, in phase with the antenna's own, so the loop and its pads stay as
# they are.
proc carrier_step {freq step db} {
    set peak [expr {sqrt(8 * 1.02 * 1e-3 * pow(10, [rf::power] / 10.0))}]
    set added [expr {$peak * (pow(10, $db / 20.0) - 1.0) / 2.0}]
    set rise 2e-9
    set wave "min(max((time - $step) / $rise, 0), 1) * sin(2 * pi * $freq * time)"
    return [join [list \
        "xant   antp antn 0 antenna" \
        "bstepp rfp  antp v = $added * $wave" \
        "bstepn antn rfn  v = $added * $wave"] \n]
}

# The overshoot of a response that was still moving before the step, or
# that has not settled by the end, is measured against a wrong level, so it
# is left out and its row fails.
proc report {label response} {
    spice::print ${label}_initial [dict get $response initial]
    spice::print ${label}_final [dict get $response final]
    spice::print ${label}_ready [dict get $response ready] %d
    spice::print ${label}_settled [dict get $response settled] %d
    if {![dict get $response ready]} {
        puts "${label}_overshoot_pct: not measured, the response had not settled before the step"
    } elseif {![dict get $response settled]} {
        puts "${label}_overshoot_pct: not measured, the response has not settled by the end of the run"
    } else {
        spice::print ${label}_overshoot_pct [dict get $response overshoot_pct] %.2f
    }
}

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] stability_codes] $rf::step]
    set code [tank::best_code $carrier $resonances]
    spice::print code_2440 $code %d
} message]} {
    puts stderr "stability: $message"
    exit 1
}

# A run that fails stops the bench with an error once every loop has been
# tried. A response that cannot be measured, such as an oscillation that
# dies before the step, prints why and leaves its figures out, so that its
# rows fail without voiding the other loops.
proc measure {label table step basis} {
    if {[catch {
        lassign $table times values
        if {$label ne "clamp"} {
            lassign [envelope::cycles $times $values] times values
            if {[lindex $times end] < $step} {
                error "the oscillation stops at [format %.0f [expr {[lindex $times end] * 1e9}]] ns, before the step"
            }
        }
        report $label [envelope::step_response $times $values $step $::band $basis]
    } message]} {
        puts "$label: not measured, $message"
    }
}

#---- without carrier ----------------------------------------------------------
if {[catch {
    set vc1 "pwl(0 0.52 $off_step 0.52 [expr {$off_step + 2e-9}] 0.54)"
    set table [amplitude_run stability_off [dict create frf $carrier rf_on 0 \
                   kick 0.65m code $code vc1 $vc1 tstop $off_stop]]
} message]} {
    puts "amp_off: $message"
    lappend failures amp_off
} else {
    measure amp_off $table $off_step final
}

#---- with carrier -------------------------------------------------------------
if {[catch {
    set table [amplitude_run stability_on [dict create frf $carrier \
                   prf_dbm [rf::power] code $code vc1 0.52 tstop $on_stop \
                   extra [carrier_step $carrier $on_step $on_db]]]
} message]} {
    puts "amp_on: $message"
    lappend failures amp_on
} else {
    measure amp_on $table $on_step final
}

#---- VRECT clamp --------------------------------------------------------------
# guro_ctrl in Phase 1, VC1 held at 0.60 V, Y1 and Y2 loaded as the rectifier
# loads them, VRECT on C2 alone. The band is 2% of the step, since 2% of
# VRECT is far wider than anything the step moves. The operating point fails
# at some corners whatever the nodesets, and then starts the run far from
# the clamp, so VRECT and the latch are set by .ic near the clamp's level and
# the loop is given 300 us to settle at 10 uA before the step.
proc clamp_run {} {
    global clamp_step clamp_stop
    set dir [spice::workdir]
    set file [file join $dir stability_clamp.txt]
    set deck {}
    lappend deck "* stability_clamp   VRECT clamp stepped from 10 to 12 uA"
    lappend deck ".include [spice::env SIGNOFF_HEADER]"
    lappend deck ".include [spice::env SIGNOFF_NETLIST]"
    lappend deck "vvc1   vc1s   0      0.60"
    lappend deck "rvc1   vc1s   vc1    10"
    lappend deck "rph    phase  0      100k"
    lappend deck "cy1    y1     0      2p"
    lappend deck "cy2    y2     0      2p"
    lappend deck "ry1    y1     0      1g"
    lappend deck "ry2    y2     0      1g"
    lappend deck "c2     vrect  0      1n"
    lappend deck "ifeed  0      vrect  pwl(0 10u $clamp_step 10u [expr {$clamp_step + 10e-9}] 12u)"
    lappend deck "xdut   vc1 vrect y1 y2 0 phase vmax g1 bst guro_ctrl"
    lappend deck ".ic v(xdut.q)=0 v(xdut.qb)=1.6 v(vrect)=1.6"
    lappend deck ".save v(vrect)"
    lappend deck ".control"
    lappend deck "tran 10n $clamp_stop 0 20n"
    lappend deck "wrdata $file v(vrect)"
    lappend deck ".endc"
    lappend deck ".end"
    file delete -force $file
    set log [spice::run stability_clamp [join $deck \n]]
    if {[regexp -nocase {source stepping failed} $log]} {
        error "no operating point, so the run does not start from the clamp's level"
    }
    return [spice::table $file 1]
}

if {[catch {
    set table [clamp_run]
} message]} {
    puts "clamp: $message"
    lappend failures clamp
} else {
    measure clamp $table $clamp_step step
}

if {[llength $failures]} {
    puts stderr "stability: no figures for [join $failures {, }]"
    exit 1
}
