#-------------------------------------------------------------------------------
# phase2.tcl   Phase-2 draw from C1 and output into C2
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set tstop     1.5e-6
set cycles    400
set load_ua   [expr {1.2 / 1.8e6 * 1e6}]


if {[catch {
    set resonances [tank::resonances [tank::phase1] phase2_codes]
    set worst [tank::worst_frequency $resonances $band_low $band_high]

    #---- Phase 2 at each frequency ----------------------------------------------
    # Currents are averaged over whole carrier cycles. The draw is positive
    # out of C1, so a Phase 2 that charges C1 prints a negative draw.
    set draws {}
    set outputs {}
    foreach {label freq} [list 2400 $band_low 2480 $band_high worst $worst] {
        set code [tank::best_code $freq $resonances]
        lassign [rf::window $freq $tstop $cycles] from to
        set control [join [list \
            "meas tran ic1 avg i(vc1) from=$from to=$to" \
            "meas tran ic2 avg i(vrect) from=$from to=$to" \
            "meas tran y2peak max v(xdut.y2) from=$from to=$to" \
            "echo \"ic1 = \$&ic1\"" \
            "echo \"ic2 = \$&ic2\"" \
            "echo \"y2peak = \$&y2peak\""] \n]
        set deck [rf::deck [dict create frf $freq prf_dbm [rf::power] code $code \
                     vc1 0.52 vrect 1.2 phase 1 load 1 tstop $tstop \
                     save v(xdut.y2) control $control]]
        set figures [spice::figures [spice::run phase2_$label $deck {ic1 ic2 y2peak}]]
        set draw   [expr {-[spice::figure $figures ic1] * 1e6}]
        set output [expr {[spice::figure $figures ic2] * 1e6}]
        set stage2 [expr {$output + $load_ua}]
        spice::print ic1_draw_${label}_ua $draw
        spice::print ic2_net_${label}_ua $output
        spice::print share_stage2_${label}_ua $stage2
        spice::print share_pair_control_${label}_ua [expr {$draw - $stage2}]
        spice::print y2_peak_${label}_v [spice::figure $figures y2peak]
        spice::print code_$label $code %d
        lappend draws $draw
        lappend outputs $output
    }
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print ic1_draw_ua [rf::worst $draws max]
    spice::print ic2_net_ua [rf::worst $outputs min]
} message]} {
    puts stderr "phase2: $message"
    exit 1
}
