#-------------------------------------------------------------------------------
# switches.tcl   guro_ctrl testbench: timing, drops, leakage, clamp
#-------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib switches.tcl]
cd [spice::workdir]

# A switch counts as off below this source-gate voltage and as on above it.
set threshold 0.1

proc header {title} {
    return "* $title\n.include [spice::env SIGNOFF_HEADER]\n.include [spice::env SIGNOFF_NETLIST]\n"
}

# Held supplies, rectifier loads and the phase drive. Y1 and Y2 carry 2 pF
# each when LOADED is 1, as the rectifier will present.
proc fixture {vc1 phase_pwl loaded} {
    set text "
*---- supplies -----------------------------------------------------------------
vvc1   vc1s   0      $vc1
rvc1   vc1s   vc1    10
vvr    vrs    0      1.2
rvr    vrs    vrect  10

*---- phase drive --------------------------------------------------------------
vph    phs    0      pwl($phase_pwl)
rph    phs    phase  100k

*---- rectifier loads ----------------------------------------------------------
ry1    y1     0      1g
ry2    y2     0      1g
"
    if {$loaded} {
        append text "cy1    y1     0      2p\ncy2    y2     0      2p\n"
    }
    append text "
xdut   vc1 vrect y1 y2 0 phase vmax g1 bst guro_ctrl
cbst   bst    0      20f
.ic v(xdut.q)=0 v(xdut.qb)=1.2
"
    return $text
}

#---- phase cycle --------------------------------------------------------------
# Phase 2 from 2 us to 6 us. 1.5 uA is pushed into Y2 in Phase 1 and 6 uA
# in Phase 2, and 6 uA is drawn from Y1 in Phase 2, to read the drops.
proc cycle {vc1} {
    set name cycle_[string map {. p} $vc1]
    set deck [header "guro_ctrl phase cycle at VC1 $vc1 V"]
    append deck [fixture $vc1 "0 0 2u 0 2.02u $vc1 6u $vc1 6.02u 0" 1]
    append deck "
*---- test currents ------------------------------------------------------------
iy1    y1     0      pwl(0 0 4u 0 4.1u 6u 5.4u 6u 5.5u 0)
iy2    0      y2     pwl(0 0 0.5u 0 0.6u 1.5u 1.7u 1.5u 1.8u 0 4u 0 4.1u 6u 5.4u 6u 5.5u 0)

.control
set num_threads=1
save v(phase) v(vc1) v(vrect) v(y1) v(y2) v(g1) v(xdut.g2) v(xdut.g3)
tran 0.2n 9u 0 2n
wrdata [file join [spice::workdir] $name.txt] v(phase) v(vc1) v(vrect) v(y1) v(y2) v(g1) v(xdut.g2) v(xdut.g3)
.endc
.end
"
    spice::run $name $deck
    lassign [spice::table [file join [spice::workdir] $name.txt] 8] \
        time phase vc1_node vrect_node y1 y2 g1 g2 g3

    set s1 [switches::drive $vc1_node $y1 $g1]
    set s2 [switches::drive $y2 $vc1_node $g2]
    set s3 [switches::drive $y2 $vrect_node $g3]
    set t_rise 1.9e-6
    set t_fall 5.9e-6
    set result [dict create]
    dict set result gap_2_1 [switches::gap $time $s2 $s1 $::threshold $t_rise]
    dict set result gap_2_3 [switches::gap $time $s2 $s3 $::threshold $t_rise]
    dict set result gap_3_2 [switches::gap $time $s3 $s2 $::threshold $t_fall]
    set phase_edge [switches::crossing $time $phase [expr {$vc1 / 2.0}] rise $t_rise]
    set s1_on [switches::crossing $time $s1 $::threshold rise $t_rise]
    dict set result delay [expr {$s1_on - $phase_edge}]

    set s1_drop [lmap a $vc1_node b $y1 {expr {$a - $b}}]
    set s2_drop [lmap a $y2 b $vc1_node {expr {$a - $b}}]
    set s3_drop [lmap a $y2 b $vrect_node {expr {$a - $b}}]
    dict set result s1_drop [switches::average $time $s1_drop 4.6e-6 5.3e-6]
    dict set result s2_drop [switches::average $time $s2_drop 1.2e-6 1.65e-6]
    dict set result s3_drop [switches::average $time $s3_drop 4.6e-6 5.3e-6]
    return $result
}

#---- Phase-1 rest -------------------------------------------------------------
# Currents drawn from the held VRECT and VC1 in a settled Phase 1, with Y2
# held at VC1 through S2.
proc rest {vc1} {
    set deck [header "guro_ctrl Phase-1 rest at VC1 $vc1 V"]
    append deck [fixture $vc1 "0 0 1 0" 1]
    append deck "
.control
set num_threads=1
save i(vvr) i(vvc1)
tran 10n 20u 0 50n
wrdata [file join [spice::workdir] rest.txt] i(vvr) i(vvc1)
.endc
.end
"
    spice::run rest $deck
    lassign [spice::table [file join [spice::workdir] rest.txt] 2] time ivrect ivc1
    set drawn_vrect [expr {-[switches::average $time $ivrect 10e-6 20e-6]}]
    set drawn_vc1   [expr {-[switches::average $time $ivc1 10e-6 20e-6]}]
    return [list $drawn_vrect $drawn_vc1]
}

#---- gate charge --------------------------------------------------------------
# One phase cycle with Y1 and Y2 unloaded. The charge drawn from VRECT
# beyond each phase's own static current is the switching charge.
proc gate_charge {vc1} {
    set deck [header "guro_ctrl switching charge at VC1 $vc1 V"]
    append deck [fixture $vc1 "0 0 4u 0 4.02u $vc1 7u $vc1 7.02u 0" 0]
    append deck "
.control
set num_threads=1
save i(vvr) i(vvc1)
tran 0.2n 11u 0 2n
wrdata [file join [spice::workdir] charge.txt] i(vvr) i(vvc1)
.endc
.end
"
    spice::run charge $deck
    lassign [spice::table [file join [spice::workdir] charge.txt] 2] time ivrect ivc1
    set drawn [lmap i $ivrect {expr {-$i}}]
    set static_1 [switches::average $time $drawn 3.0e-6 3.9e-6]
    set static_2 [switches::average $time $drawn 6.0e-6 6.9e-6]
    set total    [switches::integral $time $drawn 3.9e-6 10.5e-6]
    set static   [expr {$static_1 * (4.0e-6 - 3.9e-6 + 10.5e-6 - 7.0e-6) + $static_2 * 3.0e-6}]
    set into_vc1 [switches::average $time $ivc1 6.0e-6 6.9e-6]
    return [list [expr {$total - $static}] $into_vc1]
}

#---- power-up -----------------------------------------------------------------
# Every node from 0 V, VC1 rising to 0.6 V in 10 us, VRECT on C2 and its
# load, phase held low. The block must come up in Phase 1.
proc powerup {} {
    set deck [header "guro_ctrl power-up"]
    append deck "
vvc1   vc1s   0      pwl(0 0 10u 0.6)
rvc1   vc1s   vc1    10
cc2    vrect  0      1n
rload  vrect  0      1.8meg
rph    phase  0      100k
cy1    y1     0      2p
cy2    y2     0      2p
ry1    y1     0      1g
ry2    y2     0      1g
xdut   vc1 vrect y1 y2 0 phase vmax g1 bst guro_ctrl
cbst   bst    0      20f

.control
set num_threads=1
tran 10n 12u 0 50n uic
let s1 = v(vc1) - v(g1)
let s2 = v(y2) - v(xdut.g2)
let s3 = v(y2) - v(xdut.g3)
meas tran s1_end find s1 at=12u
meas tran s2_end find s2 at=12u
meas tran s3_end find s3 at=12u
.endc
.end
"
    set figures [spice::figures [spice::run powerup $deck {s1_end s2_end s3_end}]]
    set s1 [spice::figure $figures s1_end]
    set s2 [spice::figure $figures s2_end]
    set s3 [spice::figure $figures s3_end]
    return [expr {$s2 > 0.3 && $s1 < $::threshold && $s3 < $::threshold}]
}

#---- clamp --------------------------------------------------------------------
proc clamp {} {
    set deck [header "guro_ctrl VRECT clamp"]
    append deck "
vvr    vrect  0      1.2
xclamp vrect  0      guro_ctrl_clamp

.control
set num_threads=1
dc vvr 1.0 2.4 2m
let drawn = -i(vvr)
meas dc clamp_v when drawn=10u
meas dc leak find drawn at=1.2
.endc
.end
"
    set figures [spice::figures [spice::run clamp $deck {clamp_v leak}]]
    return [list [spice::figure $figures clamp_v] [spice::figure $figures leak]]
}

#---- run ----------------------------------------------------------------------
# 0.52 and 0.60 V are the operating points; 0.45 V is the lower edge of the
# control's range and enters only the break-before-make gaps.
set levels {0.45 0.52 0.60}
foreach vc1 $levels {
    dict set cycles $vc1 [cycle $vc1]
}
proc figures_of {key vc1s} {
    return [lmap vc1 $vc1s {dict get $::cycles $vc1 $key}]
}
lassign [rest 0.60] loss draw
lassign [gate_charge 0.60] charge into_vc1
set started [powerup]
lassign [clamp] clamp_v clamp_leak

spice::print bbm_s2_open_to_s1_close_ns [expr {1e9 * [switches::worst least [figures_of gap_2_1 $levels]]}]
spice::print bbm_s2_open_to_s3_close_ns [expr {1e9 * [switches::worst least [figures_of gap_2_3 $levels]]}]
spice::print bbm_s3_open_to_s2_close_ns [expr {1e9 * [switches::worst least [figures_of gap_3_2 $levels]]}]
spice::print delay_phase_to_s1_ns       [expr {1e9 * [switches::worst most [figures_of delay {0.52 0.60}]]}]
spice::print delay_vc1_045_ns           [expr {1e9 * [figures_of delay 0.45]}]
spice::print s1_drop_mv                 [expr {1e3 * [figures_of s1_drop 0.52]}]
spice::print s2_drop_mv                 [expr {1e3 * [figures_of s2_drop 0.60]}]
spice::print s3_drop_mv                 [expr {1e3 * [figures_of s3_drop 0.52]}]
spice::print vrect_loss_phase1_na       [expr {1e9 * $loss}]
spice::print vc1_draw_na                [expr {1e9 * $draw}]
spice::print gate_charge_pc             [expr {1e12 * $charge}]
spice::print vc1_inflow_phase2_na       [expr {1e9 * $into_vc1}]
spice::print powerup_phase1             $started
spice::print clamp_v_10ua               $clamp_v
spice::print clamp_leak_na              [expr {1e9 * $clamp_leak}]
