#-------------------------------------------------------------------------------
# phase2.tcl   Phase-2 draw from C1, output into C2 and their shares
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set tstop     0.5e-6
set cycles    150
set tails     {xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmt9 xmt10}
set clamps    {xkn1p xkn2p xkn1n xkn2n}

# Current through a kit NMOS of guro_rect from node A to node B (VSS when B
# is omitted). The model's [id] keeps its sign when source and drain swap,
# so the magnitude takes the sign of the voltage across the devices.
proc magnitude {device} {
    return "abs(@m.xdut.xrect.$device.msky130_fd_pr__nfet_01v8_lvt\[id\])"
}

proc sign {a {b {}}} {
    set across [expr {$b eq {} ? "v($a)" : "(v($a) - v($b))"}]
    return "(($across gt 0) - ($across lt 0))"
}

#---- shares -------------------------------------------------------------------
# Every share is an average over the window, in uA, and counts towards the
# draw from C1 as follows.
#   stage 2   current from Y1 into stage 2's NMOS pair (xm3p, xm3n)
#   pair      net current of the stage-1 tail (ten tail devices and the
#             Phase-1 bypass) into VSS when it flows forward, drawn from Y1
#             through the pair
#   return    the same net current when it flows backwards, which stage 1
#             rectifies from VSS into Y1, printed as a magnitude
#   clamp     net current that the clamp rectifier's NMOS take from VSS,
#             which is what the clamp returns into Y1; negative where the
#             clamp draws from Y1
#   control   the rest of the draw: reference, comparator, switch drive, ib1
#             and the stage-1 gate bias
proc share_lines {from to} {
    global tails clamps
    set tail [join [lmap device $tails {magnitude $device}] " + "]
    set lines {}
    lappend lines "let itail = ($tail) * [sign xdut.xrect.tail]"
    set clamp [join [lmap device $clamps {
        set node [expr {[string index $device end] eq "p" ? "kp" : "kn"}]
        format "%s * %s" [magnitude $device] [sign xdut.xrect.$node]
    }] " + "]
    lappend lines "let iclamp = -($clamp)"
    lappend lines "let istage2 = [magnitude xm3p] * [sign xdut.y1 xdut.xrect.s2p] + [magnitude xm3n] * [sign xdut.y1 xdut.xrect.s2n]"
    lappend lines "let vd = v(rfp) - v(rfn)"
    lappend lines "let s1p_y1 = v(xdut.xrect.s1p) - v(xdut.y1)"
    lappend lines "let s1n_y1 = v(xdut.xrect.s1n) - v(xdut.y1)"
    foreach {name how vector} {
        ic1      avg i(vc1)
        ic2      avg i(vrect)
        is2      avg istage2
        itl      avg itail
        ikl      avg iclamp
        vpos     max vd
        vneg     min vd
        s1ptop   max s1p_y1
        s1ntop   max s1n_y1
        s1plow   min v(xdut.xrect.s1p)
        s1nlow   min v(xdut.xrect.s1n)
        tailmin  min v(xdut.xrect.tail)
    } {
        lappend lines "meas tran $name $how $vector from=$from to=$to"
        lappend lines "echo \"$name = \$&$name\""
    }
    return [join $lines \n]
}

proc saved {} {
    global tails clamps
    set vectors [lmap device [concat $tails $clamps xm3p xm3n] {
        format "@m.xdut.xrect.%s.msky130_fd_pr__nfet_01v8_lvt\[id\]" $device
    }]
    foreach node {xdut.y1 xdut.xrect.s1p xdut.xrect.s1n xdut.xrect.s2p xdut.xrect.s2n xdut.xrect.tail xdut.xrect.kp xdut.xrect.kn} {
        lappend vectors v($node)
    }
    return [join $vectors]
}

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] phase2_codes] $rf::step]
    set worst [tank::worst_frequency $resonances $band_low $band_high]

    #---- Phase 2 at each frequency ----------------------------------------------
    set measures {ic1 ic2 is2 itl ikl vpos vneg s1ptop s1ntop s1plow s1nlow tailmin}
    set draws {}
    set outputs {}
    set pairs {}
    foreach {label freq} [list 2400 $band_low 2440 2.44e9 2480 $band_high worst $worst] {
        set code [tank::best_code $freq $resonances]
        lassign [rf::window $freq $tstop $cycles] from to
        set deck [rf::deck [dict create frf $freq prf_dbm [rf::power] code $code \
                     vc1 0.52 vrect 1.2 phase 1 load 1 tstop $tstop \
                     save [saved] control [share_lines $from $to]]]
        set figures [spice::figures [spice::run phase2_$label $deck $measures]]
        foreach name $measures {
            set $name [spice::figure $figures $name]
        }

        set draw    [expr {-$ic1 * 1e6}]
        set output  [expr {$ic2 * 1e6}]
        set stage2  [expr {$is2 * 1e6}]
        set pair    [expr {max($itl, 0.0) * 1e6}]
        set back    [expr {max(-$itl, 0.0) * 1e6}]
        set clamp   [expr {$ikl * 1e6}]
        set control [expr {$draw - $stage2 - $pair + $back + $clamp}]
        spice::print code_$label $code %d
        spice::print vdiff_pk_${label}_v [expr {max($vpos, -$vneg)}]
        spice::print s1_over_y1_${label}_mv [expr {max($s1ptop, $s1ntop) * 1e3}]
        spice::print s1_low_${label}_mv [expr {min($s1plow, $s1nlow) * 1e3}]
        spice::print tail_min_${label}_mv [expr {$tailmin * 1e3}]
        spice::print share_stage2_${label}_ua $stage2
        spice::print share_pair_${label}_ua $pair
        spice::print share_return_${label}_ua $back
        spice::print share_clamp_${label}_ua $clamp
        spice::print share_control_${label}_ua $control
        spice::print ic1_draw_${label}_ua $draw
        spice::print ic2_net_${label}_ua $output
        lappend draws $draw
        lappend outputs $output
        lappend pairs $pair
    }
    spice::print worst_mhz [expr {$worst / 1e6}] %.2f
    spice::print pair_share_ua [rf::worst $pairs max]
    spice::print ic1_draw_ua [rf::worst $draws max]
    spice::print ic2_net_ua [rf::worst $outputs min]
} message]} {
    puts stderr "phase2: $message"
    exit 1
}
