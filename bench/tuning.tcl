#-------------------------------------------------------------------------------
# tuning.tcl   AC resonance of every tuning code
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib tank.tcl]

set band_low  2.40e9
set band_high 2.48e9

# every MIM 10% up for the run that measures the share that does not follow it
set mim_factor 1.10

#---- sweeps -------------------------------------------------------------------
if {[catch {
    set sweep [tank::sweep [tank::phase1] tuning_codes]
    set resonances {}
    dict for {code columns} $sweep {
        lassign $columns freqs mags
        lappend resonances [tank::peak $freqs $mags]
    }

    set header [tank::mim_header $mim_factor]
    lassign [dict get [tank::sweep [tank::phase1] tuning_mim 0 $header] 0] freqs mags
    set moved_c0 [tank::peak $freqs $mags]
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

spice::print step_band_mhz [expr {[tank::band_step $resonances $band_low $band_high] / 1e6}] %.2f

lassign [dict get $sweep 15] freqs mags
spice::print q_c15 [tank::quality $freqs $mags] %.1f

#---- share that does not follow the MIM ---------------------------------------
set share [tank::fixed_share [lindex $resonances 0] $moved_c0 $mim_factor]
spice::print res_c0_mim_moved_mhz [expr {$moved_c0 / 1e6}] %.2f
spice::print share_fixed_pct [expr {$share * 100.0}] %.1f

#---- bank off under a large swing ---------------------------------------------
# Code 0 driven at 2.59 GHz, 1 V and 50 mV peak differential, through 10 Ohm
# a side. The loss of the bank at 1 V must stay near its small-signal value,
# which shows that a gate at 0 V keeps every switch off.
proc bank_loss {amplitude} {
    set name bank_off_[string map {. p} $amplitude]
    set deck {}
    lappend deck "* $name   bank at code 0 under a large swing"
    lappend deck ".include [spice::env SIGNOFF_HEADER]"
    lappend deck ".include [spice::env SIGNOFF_NETLIST]"
    lappend deck "vp    sp    mid   sin(0 [expr {$amplitude / 2.0}] 2.59e9)"
    lappend deck "vn    mid   sn    sin(0 [expr {$amplitude / 2.0}] 2.59e9)"
    lappend deck "vm    mid   0     0"
    lappend deck "rsp   sp    rfp   10"
    lappend deck "rsn   sn    rfn   10"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend deck "rt$bit   0     t$bit    1k"
    }
    lappend deck "xbank rfp rfn t0 t1 t2 t3 0 guro_tune"
    lappend deck ".options reltol=1e-5"
    lappend deck ".save v(rfp) v(rfn) i(vp) i(vn)"
    lappend deck ".control"
    lappend deck "tran 4p 200n 0 4p"
    lappend deck "let power = -(v(rfp) * i(vp) - v(rfn) * i(vn))"
    lappend deck "let vdiff = v(rfp) - v(rfn)"
    lappend deck "meas tran pbank avg power from=100n to=200n"
    lappend deck "meas tran vpeak max vdiff from=100n to=200n"
    lappend deck "let gbank = 2 * pbank / (vpeak * vpeak)"
    lappend deck "echo \"gbank = \$&gbank\""
    lappend deck ".endc"
    lappend deck ".end"
    set log [spice::run $name [join $deck \n] {pbank vpeak}]
    return [spice::figure [spice::figures $log] gbank]
}

if {[catch {
    set loss_small [bank_loss 0.05]
    set loss_large [bank_loss 1.0]
} message]} {
    puts stderr "tuning: $message"
    exit 1
}
spice::print g_off_small_us [expr {$loss_small * 1e6}] %.2f
spice::print g_off_1v_us [expr {$loss_large * 1e6}] %.2f
