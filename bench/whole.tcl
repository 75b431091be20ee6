#-------------------------------------------------------------------------------
# whole.tcl   whole circuit, Phase-2 entry from VH less 2 mV
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set threshold 4
set tstop     2.0e-6

if {[catch {
    set plan [rf::plan whole $threshold $band_low $band_high]
    dict with plan {}

    #---- entry from VH less 2 mV ----------------------------------------------
    # Phase 2 starts when S1's gate has fallen to 0.12 V and the swing is at
    # least 0.3 V peak differential.
    set dir [spice::workdir]
    set control [join [list \
        "let vd = v(rfp) - v(rfn)" \
        "wrdata [file join $dir whole_s1.txt] v(xdut.xctrl.g1)" \
        "wrdata [file join $dir whole_swing.txt] vd"] \n]
    set deck [rf::top_deck [dict create frf $worst prf_dbm [rf::power] code $code \
                 threshold $threshold vc1_start [expr {$vh - 0.002}] tstop $tstop \
                 save v(xdut.xctrl.g1) control $control]]
    spice::run whole_entry $deck
    set closed [rf::crossing [file join $dir whole_s1.txt] 0.12 fall]
    set above [expr {min([rf::crossing [file join $dir whole_swing.txt] 0.3 rise $closed],
                         [rf::crossing [file join $dir whole_swing.txt] -0.3 fall $closed])}]

    spice::print vh_v $vh
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print code $code %d
    spice::print t_s1_closed_us [expr {$closed * 1e6}]
    spice::print t_phase2_us [expr {$above * 1e6}]
} message]} {
    puts stderr "whole: $message"
    exit 1
}
