#-------------------------------------------------------------------------------
# tuning.tcl   AC resonance of every tuning code
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib tank.tcl]

set band_low  2.40e9
set band_high 2.48e9
set centre    2.44e9

#---- sweep --------------------------------------------------------------------
if {[catch {
    set sweep [tank::sweep [tank::phase1] tuning_codes]
    set resonances {}
    dict for {code columns} $sweep {
        lassign $columns freqs mags
        lappend resonances [tank::peak $freqs $mags]
    }
} message]} {
    puts stderr "tuning: $message"
    exit 1
}

#---- figures ------------------------------------------------------------------
spice::print gap_mhz [expr {[tank::gap $resonances $band_low $band_high] / 1e6}]
spice::print worst_mhz [expr {[tank::worst_frequency $resonances $band_low $band_high] / 1e6}] %.2f
spice::print best_code_2400 [tank::best_code $band_low $resonances] %d
spice::print best_code_2480 [tank::best_code $band_high $resonances] %d

set step_max 0.0
for {set code 0} {$code < 16} {incr code} {
    spice::print res_c${code}_mhz [expr {[lindex $resonances $code] / 1e6}] %.2f
    if {$code > 0} {
        set step [expr {([lindex $resonances [expr {$code - 1}]] - [lindex $resonances $code]) / 1e6}]
        spice::print step_c${code}_mhz $step %.2f
        set step_max [expr {max($step_max, $step)}]
    }
}
spice::print step_max_mhz $step_max %.2f

# Q at code 15, and the tap ratio at the resonance of the code nearest 2.44 GHz
lassign [dict get $sweep 15] freqs mags
spice::print q_c15 [tank::quality $freqs $mags] %.1f

set code [tank::best_code $centre $resonances]
lassign [dict get $sweep $code] freqs mags taps
set top [lsearch -exact -real $mags [tcl::mathfunc::max {*}$mags]]
spice::print tap_ratio [expr {[lindex $mags $top] / [lindex $taps $top]}] %.3f
