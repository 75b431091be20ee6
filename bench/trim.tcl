#-------------------------------------------------------------------------------
# trim.tcl   threshold trim search, VH, VL and divider lag
#-------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib trim.tcl]

set target      0.60
set defaultCode 4
set temperature [spice::env SIGNOFF_TEMP]
set dir         [spice::workdir]

#---- deck ---------------------------------------------------------------------
# The blocks as the top level loads them: C1 on VC1, guro_rect's ib1 input
# diodes on ib1, and guro_ctrl on the phase net with VRECT held at 1.2 V
# and Y1 and Y2 on 2 pF. C1 and the diodes are read from the top level and
# guro_rect, so the bench follows them. Trim pins come through 1 kOhm.
# guro_ctrl's outputs to guro_rect (p1, the S1 gate drive, and bst) carry
# only guro_ctrl's own load here, not guro_rect's gates (signoff/pending,
# trim_ctrl_outputs).
proc loadLines {file pattern} {
    set handle [open $file r]
    set lines [regexp -all -inline -line $pattern [read $handle]]
    close $handle
    if {$lines eq ""} {
        error "trim: no line of $file matches '$pattern'"
    }
    return [string map {" vss " " 0 "} [join $lines \n]]
}
set c1Line    [loadLines [file join $root netlist guro.spice] {^xc1\s+vc1\s+vss\s.*$}]
set diodeLines [loadLines [file join $root netlist guro_rect.spice] {^x\S+\s+ib1\s+ib1\s+vss\s+vss\s.*$}]
if {[llength [split $diodeLines \n]] != 6} {
    error "trim: guro_rect has [llength [split $diodeLines \n]] ib1 input diodes, not 6"
}
set circuit [string map [list @C1@ $c1Line @DIODES@ $diodeLines] {
.param prf_dbm=-15 frf=2.44e9 rf_on=0 kick=0
.param tb0=0 tb1=0 tb2=0
.param tstop=140u
vsrc   src   0     pwl(0 0 20u 0.45 245u 0.90)
rsrc   src   vc1   1k
vth0   a0    0     {tb0 * 1.2}
rth0   a0    th0   1k
vth1   a1    0     {tb1 * 1.2}
rth1   a1    th1   1k
vth2   a2    0     {tb2 * 1.2}
rth2   a2    th2   1k
xref   vc1 0 th0 th1 th2 phase vref vsense ibias ib1 ready guro_ref
xcomp  vc1 0 vsense vref ibias ready phase                   guro_comp
xctrl  vc1 vrect y1 y2 0 phase vmax p1 bst                   guro_ctrl
vrect  vrect 0     1.2
cy1    y1    0     2p
cy2    y2    0     2p
@C1@
@DIODES@
}]

#---- runs ---------------------------------------------------------------------
# Runs DECK's circuit once for each entry of RUNS, {file code temperature
# step stop}, one ngspice run in all, each from a reset with its trim code.
# The header's .temp is the corner's and each reset restores it, so 'option
# temp' follows every reset. VC1 can never pass the source's 0.90 V, but at
# these steps guro_ctrl's Phase-2 entry sometimes sent it to 2 to 3 V and
# held it there (the trapezoidal rule and Gear alike, about one run in 60,
# and the least change of the circuit moved which); a run with VC1 above
# 1.0 V is run again with steps of at most 50 ns, which in the run looked
# into gave no such event. The header's seed gives the repeat the same
# mismatch sample. A repeat that still passes 1.0 V is an error.
proc rampControl {runs fine} {
    set control ".control\nset num_threads=1\n"
    foreach run $runs {
        lassign $run file code temperature step stop
        append control "alterparam tb0=[expr {$code & 1}]\n"
        append control "alterparam tb1=[expr {($code >> 1) & 1}]\n"
        append control "alterparam tb2=[expr {($code >> 2) & 1}]\n"
        append control "reset\noption temp=$temperature\n"
        append control "tran $step $stop [expr {$fine ? "0 50n " : ""}]uic\n"
        append control "wrdata $file v(vc1) v(phase)\n"
    }
    return "$control.endc\n.end\n"
}
proc runRamps {name title deck runs} {
    spice::run $name "$title\n[spice::preamble]\n$deck\n[rampControl $runs 0]"
    set again {}
    foreach run $runs {
        set peak [trim::peak [spice::table [lindex $run 0] 2]]
        if {$peak > 1.0} {
            puts "# trim: [file tail [lindex $run 0]] reached VC1 of $peak V; run again with 50 ns steps"
            lappend again $run
        }
    }
    if {$again eq ""} return
    spice::run ${name}_fine "$title, 50 ns steps\n[spice::preamble]\n$deck\n[rampControl $again 1]"
    foreach run $again {
        set peak [trim::peak [spice::table [lindex $run 0] 2]]
        if {$peak > 1.0} {
            error "trim: [file tail [lindex $run 0]] reached VC1 of $peak V with 50 ns steps too"
        }
    }
}

#---- code search --------------------------------------------------------------
# Every code at 27 C on a 2 mV/us ramp, then the chosen one at the corner
# temperature; the search is one run, so that the mismatch sample is the
# same throughout. Steps of 400 ns (0.8 mV) chose the same code as 200 ns
# in six tt samples with the bench's earlier stand-in loads; not rerun with
# these.
set runs {}
for {set code 0} {$code < 8} {incr code} {
    lappend runs [list $dir/trim_code$code.txt $code 27 400n 245u]
}
runRamps trim_search "trim search" $circuit $runs

set vhs [dict create]
for {set code 0} {$code < 8} {incr code} {
    dict set vhs $code [trim::crossing [spice::table $dir/trim_code$code.txt 2] rise]
}
set code [trim::choose $vhs $target]

#---- VH and VL at the corner --------------------------------------------------
# 0.5 mV/us up and down through the window: the comparator's delay, about
# 1 us, then costs about 0.5 mV. After VL the ramp goes on down to 0.30 V,
# and the phase must stay low all the way. Steps of 250 ns moved VH and VL
# by under 0.02 mV against 100 ns with the earlier stand-in loads.
set slowRamp "pwl(0 0 20u 0.45 60u 0.50 660u 0.80 1460u 0.40 1660u 0.30)"
set final [string map [list "pwl(0 0 20u 0.45 245u 0.90)" $slowRamp] $circuit]
# the default code on the same slow ramp gives the untrimmed spread; only
# its rise is read, so that run ends at the ramp's top (0.80 V at 660 us)
runRamps trim_final "trim final" $final [list \
    [list $dir/trim_final.txt $code $temperature 250n 1660u] \
    [list $dir/trim_default.txt $defaultCode $temperature 250n 660u]]

# 5 mV/us ramp after a hold at 0.45 V gives the divider lag
set lagRamp "pwl(0 0 20u 0.45 60u 0.45 90u 0.60)"

set columns [spice::table $dir/trim_final.txt 2]
set vh [trim::crossing $columns rise]
# A part that never leaves Phase 2 on the way down has no VL: the VL and
# hysteresis rows then have no figure and fail, and so does the count of
# returns, which is counted from VL.
if {[catch {trim::crossing $columns fall} vl]} {
    puts "# trim: $vl"
    set vl {}
}
lassign [trim::floor $columns] floorVc1 floorPhase

# Steps of 40 ns read the lag within 12 ns of 10 ns steps (six tt samples,
# stand-in loads)
set lagDeck [string map [list "pwl(0 0 20u 0.45 245u 0.90)" $lagRamp] $circuit]
set control ".control\nset num_threads=1\n"
append control "alterparam tb0=[expr {$code & 1}]\n"
append control "alterparam tb1=[expr {($code >> 1) & 1}]\n"
append control "alterparam tb2=[expr {($code >> 2) & 1}]\n"
append control "reset\noption temp=$temperature\ntran 40n 90u uic\n"
append control "wrdata $dir/trim_lag.txt v(vc1) v(vsense)\n"
append control ".endc\n.end\n"
spice::run trim_lag "trim lag\n[spice::preamble]\n$lagDeck\n$control"
set lagColumns [spice::table $dir/trim_lag.txt 2]

# static ratio from the end of the hold at 0.45 V
set index 0
foreach t [lindex $lagColumns 0] {
    if {$t > 59e-6} break
    incr index
}
set ratio [expr {[lindex $lagColumns 2 $index] / [lindex $lagColumns 1 $index]}]
set lag [trim::lag $lagColumns $ratio 0.55]

#---- figures ------------------------------------------------------------------
puts "default_code = $defaultCode"
spice::print vh_untrimmed_v [trim::crossing [spice::table $dir/trim_default.txt 2] rise]
spice::print code $code
spice::print vh_v $vh
if {$vl ne ""} {
    spice::print vl_v $vl
    spice::print hyst_mv [expr {1000.0 * ($vh - $vl)}]
    spice::print returns_below_vl [trim::returns $columns] %d
}
spice::print floor_vc1_v $floorVc1
spice::print floor_phase_v $floorPhase
spice::print vsense_lag_us [expr {1e6 * $lag}]
