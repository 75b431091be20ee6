#-------------------------------------------------------------------------------
# test_envelope.tcl   cycle envelopes and step responses
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib envelope.tcl]

#---- signals ------------------------------------------------------------------
# A 2.5 GHz carrier sampled every 10 ps from 0 to STOP, whose envelope is the
# expression SHAPE of t (seconds).
proc carrier {shape stop} {
    set times {}
    set values {}
    set count [expr {int(round($stop / 1e-11))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend times $t
        lappend values [expr "($shape) * sin(2 * 3.141592653589793 * 2.5e9 * $t)"]
    }
    return [list $times $values]
}

# Envelope 0.5 before 100 ns, then a damped step to 0.6: the excursion
# -exp(-a t) cos(b t) peaks at b t = pi - atan(a/b), which gives 38.67% of
# the step for a = 1/20 ns and b = 2 pi/40 ns.
set damped {$t < 100e-9 ? 0.5 : 0.6 - 0.1 * exp(-($t - 100e-9) / 20e-9) * cos(2 * 3.141592653589793 * ($t - 100e-9) / 40e-9)}
set falling {$t < 100e-9 ? 0.6 : 0.5 + 0.1 * exp(-($t - 100e-9) / 20e-9) * cos(2 * 3.141592653589793 * ($t - 100e-9) / 40e-9)}
# squegging: from 100 ns the envelope pulses between 0.5 and 0.05 every 60 ns
set squeg {$t < 100e-9 ? 0.5 : (int(($t - 100e-9) / 30e-9) % 2 ? 0.05 : 0.5)}

proc response {shape {band 0.02}} {
    lassign [carrier $shape 400e-9] times values
    lassign [envelope::cycles $times $values] middles amplitudes
    return [envelope::step_response $middles $amplitudes 100e-9 $band]
}

#---- cycle envelope -----------------------------------------------------------
proc flat_cycles {} {
    lassign [carrier 0.3 20e-9] times values
    return [envelope::cycles $times $values]
}
near  envelope_cycles_flat     {tcl::mathfunc::min {*}[lindex [flat_cycles] 1]} 0.3 2e-3
near  envelope_cycles_flat_max {tcl::mathfunc::max {*}[lindex [flat_cycles] 1]} 0.3 2e-3
# middles every 0.4 ns from 0.6 ns: 40 of them between 2 and 18 ns
proc inside {cycles} {
    llength [lmap t [lindex $cycles 0] {if {$t > 2e-9 && $t < 18e-9} {set t} continue}]
}
same  envelope_cycles_count    {inside [flat_cycles]} 40
near  envelope_cycles_middle   {lindex [flat_cycles] 0 0} 0.6e-9 1e-3
# rising envelope 0.1 + 20 V/us: the cycle centred at 10.2 ns reads 0.304
near  envelope_cycles_ramp     {lindex [envelope::cycles {*}[carrier {0.1 + 2e7 * $t} 20e-9]] 1 24} 0.304 5e-3
# a 5 mV ripple at 60 GHz doubles some zero crossings; they must not cut cycles
proc rippled {} {
    lassign [carrier 0.02 20e-9] times values
    set values [lmap t $times v $values {expr {$v + 0.005 * sin(2 * 3.141592653589793 * 60e9 * $t)}}]
    return [envelope::cycles $times $values]
}
same  envelope_cycles_noisy    {inside [rippled]} 40

fails envelope_cycles_dc       {envelope::cycles {0 1e-9 2e-9 3e-9} {0.1 0.2 0.3 0.4}} "*too few*"
fails envelope_cycles_lengths  {envelope::cycles {0 1e-9 2e-9} {0.1 0.2}} "*against*"
fails envelope_cycles_falling  {envelope::cycles {0 2e-9 1e-9} {0.1 -0.2 0.3}} "*do not rise*"
fails envelope_cycles_word     {envelope::cycles {0 1e-9 2e-9} {0.1 x 0.3}} "*holds*"
fails envelope_cycles_garbled  {envelope::cycles {*}[spice::table tests/cases/envelope_garbled.txt 1]} "*holds*"
fails envelope_cycles_absent   {envelope::cycles {*}[spice::table tests/cases/envelope_absent.txt 1]} "*no table*"

#---- step response ------------------------------------------------------------
near  envelope_damped_overshoot  {dict get [response $damped] overshoot_pct} 38.67 0.02
same  envelope_damped_settled    {dict get [response $damped] settled} 1
near  envelope_damped_final      {dict get [response $damped] final} 0.6 2e-3
near  envelope_damped_initial    {dict get [response $damped] initial} 0.5 2e-3
# the same response stepping down: the excursion below the final value counts
near  envelope_falling_overshoot {dict get [response $falling] overshoot_pct} 38.67 0.02
near  envelope_falling_final     {dict get [response $falling] final} 0.5 2e-3
same  envelope_squeg_settled     {dict get [response $squeg] settled} 0
same  envelope_squeg_narrow      {dict get [response $squeg 0.5] settled} 0

# Piecewise-linear response through the given {time value} corners,
# sampled every 1 ns from 0 to 400 ns; the step is at 100 ns.
proc sampled {corners} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-9}]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t0 ne "" && $t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}
proc stepped {corners args} {
    envelope::step_response {*}[sampled $corners] 100e-9 {*}$args
}

# two bumps of unequal size, in both orders: the larger one is the overshoot
near  envelope_bumps_later     {dict get [stepped {0 0.5 100e-9 0.5 120e-9 0.62 140e-9 0.6 160e-9 0.65 180e-9 0.6 400e-9 0.6}] overshoot_pct} 50.0 1e-9
near  envelope_bumps_earlier   {dict get [stepped {0 0.5 100e-9 0.5 120e-9 0.65 140e-9 0.6 160e-9 0.62 180e-9 0.6 400e-9 0.6}] overshoot_pct} 50.0 1e-9
# a monotonic response has no overshoot
near  envelope_monotonic       {expr {1.0 + [dict get [stepped {0 0.5 100e-9 0.5 150e-9 0.58 200e-9 0.6 400e-9 0.6}] overshoot_pct]}} 1.0 1e-9
# 1.2 mV of ripple left at the end of a 10 mV step lies outside 2% of the
# step but inside 2% of the final value
set ripple {0 1.6 100e-9 1.6 110e-9 1.61 380e-9 1.61 390e-9 1.6112 400e-9 1.6088}
same  envelope_band_step       {dict get [stepped $ripple 0.02 step] settled} 0
same  envelope_band_final      {dict get [stepped $ripple 0.02 final] settled} 1

fails envelope_step_outside    {envelope::step_response {0 1 2 3} {1 1 2 2} 5} "*outside the run*"
fails envelope_step_flat       {stepped {0 1.0 400e-9 1.0}} "*does not move*"
fails envelope_step_basis      {envelope::step_response {0 1 2 3 4 5 6 7} {1 1 1 1 2 2 2 2} 3.5 0.02 peak} "*basis*"
fails envelope_step_word       {envelope::step_response {0 1 2 3 4 5 6 7} {1 1 1 1 2 2 x 2} 3.5} "*holds*"
fails envelope_step_short      {envelope::step_response {0 1 2 3} {1 1 2 2} 0.5} "*too few points*"

#---- ready before the step ----------------------------------------------------
same  envelope_ready_flat      {dict get [stepped {0 0.5 100e-9 0.5 150e-9 0.6 400e-9 0.6}] ready} 1
same  envelope_ready_rising    {dict get [stepped {0 0.2 100e-9 0.5 150e-9 0.6 400e-9 0.6}] ready} 0
