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
# Trim pins come through 1 kOhm; phase comes from the comparator and loads
# it with 20 fF and two minimum inverters, as in the top level.
set circuit {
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
xload  ib1 ib1 0 0    sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire  phase 0 20f
xinvp  pout phase vc1 vc1  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn  pout phase 0   0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
}

#---- control ------------------------------------------------------------------
# Every code at 27 C on a 2 mV/us ramp, then the chosen one at the corner
# temperature; all in one run, so that the mismatch sample is the same
# throughout. Steps of 400 ns (0.8 mV) chose the same code and gave the
# same VH, VL and hysteresis as 200 ns in six tt samples, and 200 ns moved
# the search's thresholds by under 0.1 mV against 50 ns.
set control ".control\nset num_threads=1\nset temp=27\n"
for {set code 0} {$code < 8} {incr code} {
    append control "alterparam tb0=[expr {$code & 1}]\n"
    append control "alterparam tb1=[expr {($code >> 1) & 1}]\n"
    append control "alterparam tb2=[expr {($code >> 2) & 1}]\n"
    append control "reset\ntran 400n 245u uic\n"
    append control "wrdata $dir/trim_code$code.txt v(vc1) v(phase)\n"
}
append control ".endc\n.end\n"

set text "trim search\n[spice::preamble]\n$circuit\n$control"
spice::run trim_search $text

set vhs [dict create]
for {set code 0} {$code < 8} {incr code} {
    dict set vhs $code [trim::crossing [spice::table $dir/trim_code$code.txt 2] rise]
}
set code [trim::choose $vhs $target]

#---- VH and VL at the corner --------------------------------------------------
# 0.5 mV/us up and down through the window: the comparator's delay, about
# 1 us, then costs about 0.5 mV. Steps of 250 ns move VH and VL by under
# 0.02 mV against 100 ns.
set slowRamp "pwl(0 0 20u 0.45 60u 0.50 660u 0.80 1460u 0.40)"
set final [string map [list "pwl(0 0 20u 0.45 245u 0.90)" $slowRamp] $circuit]
set control ".control\nset num_threads=1\nset temp=$temperature\n"
append control "alterparam tb0=[expr {$code & 1}]\n"
append control "alterparam tb1=[expr {($code >> 1) & 1}]\n"
append control "alterparam tb2=[expr {($code >> 2) & 1}]\n"
append control "reset\ntran 250n 1460u uic\n"
append control "wrdata $dir/trim_final.txt v(vc1) v(phase)\n"

# the default code on the same slow ramp, for the untrimmed spread; only
# its rise is read, so the run ends at the ramp's top (0.80 V at 660 us)
append control "alterparam tb0=[expr {$defaultCode & 1}]\n"
append control "alterparam tb1=[expr {($defaultCode >> 1) & 1}]\n"
append control "alterparam tb2=[expr {($defaultCode >> 2) & 1}]\n"
append control "reset\ntran 250n 660u uic\n"
append control "wrdata $dir/trim_default.txt v(vc1) v(phase)\n"

# 5 mV/us ramp after a hold at 0.45 V gives the divider lag
set lagRamp "pwl(0 0 20u 0.45 60u 0.45 90u 0.60)"
append control ".endc\n.end\n"
spice::run trim_final "trim final\n[spice::preamble]\n$final\n$control"

set columns [spice::table $dir/trim_final.txt 2]
set vh [trim::crossing $columns rise]
set vl [trim::crossing $columns fall]

# Steps of 40 ns read the lag within 12 ns of 10 ns steps (six tt samples)
set lagDeck [string map [list "pwl(0 0 20u 0.45 245u 0.90)" $lagRamp] $circuit]
set control ".control\nset num_threads=1\nset temp=$temperature\n"
append control "alterparam tb0=[expr {$code & 1}]\n"
append control "alterparam tb1=[expr {($code >> 1) & 1}]\n"
append control "alterparam tb2=[expr {($code >> 2) & 1}]\n"
append control "reset\ntran 40n 90u uic\n"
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
spice::print vl_v $vl
spice::print hyst_mv [expr {1000.0 * ($vh - $vl)}]
spice::print vsense_lag_us [expr {1e6 * $lag}]
