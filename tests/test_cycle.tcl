#-------------------------------------------------------------------------------
# test_cycle.tcl   phase timeline and cycle gain
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib cycle.tcl]

proc cycle_case {name} {
    return [cycle::edges [spice::table tests/cases/$name.txt 1]]
}
proc cycle_vrect {} {
    return [spice::table tests/cases/cycle_vrect.txt 1]
}

#---- edges --------------------------------------------------------------------
same  cycle_edge_count     {llength [cycle_case cycle_decision]} 3
near  cycle_edge_entry     {lindex [cycle_case cycle_decision] 0 0} 1.0e-6 1e-6
same  cycle_edge_entry_dir {lindex [cycle_case cycle_decision] 0 1} rise
near  cycle_edge_exit      {lindex [cycle_case cycle_decision] 1 0} 3.0e-6 1e-6
same  cycle_edge_exit_dir  {lindex [cycle_case cycle_decision] 1 1} fall
fails cycle_edge_garbled   {cycle::edges {{0 1e-6 2e-6} {-0.3 nan 0.3}}} "*holds 'nan'*"
fails cycle_edge_file      {cycle_case cycle_garbled} "*holds*"
fails cycle_edge_short     {cycle::edges {{0} {0.3}}} "*holds 1 times*"

#---- gain over a whole cycle --------------------------------------------------
# VRECT rises 2 mV/us: entry at 1 us, next entry at 9 us
same  cycle_gain_kind      {dict get [cycle::gain [cycle_case cycle_decision] [cycle_vrect]] kind} cycle
near  cycle_gain_whole     {dict get [cycle::gain [cycle_case cycle_decision] [cycle_vrect]] gain} 0.016 1e-4
near  cycle_gain_next      {dict get [cycle::gain [cycle_case cycle_decision] [cycle_vrect]] next} 9.0e-6 1e-6

#---- gain where Phase 2 holds -------------------------------------------------
same  cycle_held_kind      {dict get [cycle::gain [cycle_case cycle_held] [cycle_vrect]] kind} held
near  cycle_held_gain      {dict get [cycle::gain [cycle_case cycle_held] [cycle_vrect]] gain} 0.018 1e-4
same  cycle_held_exit      {dict get [cycle::gain [cycle_case cycle_held] [cycle_vrect]] exit} {}

#---- no whole cycle -----------------------------------------------------------
fails cycle_open_window    {cycle::gain [cycle_case cycle_open] [cycle_vrect]} "*no second entry*"
fails cycle_never_entered  {cycle::gain {{1e-6 fall}} [cycle_vrect]} "*never enters*"
fails cycle_value_outside  {cycle::value_at [cycle_vrect] 20e-6} "*outside*"

#---- levels around the phase changes ------------------------------------------
# A ramp of 1 V/us from 0 to 10 us: its mean over 2 to 4 us is 3 V
set ramp {{0 2e-6 4e-6 10e-6} {0 2 4 10}}
near  cycle_level_mean     {cycle::level $ramp 2e-6 4e-6} 3.0 1e-9
near  cycle_level_inner    {cycle::level $ramp 1e-6 3e-6} 2.0 1e-9
near  cycle_level_peak     {cycle::level {{0 1 2 3} {0.1 -0.5 0.3 0.2}} 0 3 peak} 0.5 1e-9
near  cycle_level_peak_b   {cycle::level {{0 1 2 3} {0.1 0.3 -0.5 0.2}} 0 3 peak} 0.5 1e-9
fails cycle_level_outside  {cycle::level $ramp 9e-6 11e-6} "*outside*"
fails cycle_level_empty    {cycle::level $ramp 4e-6 4e-6} "*empty*"
fails cycle_level_how      {cycle::level $ramp 2e-6 4e-6 median} "*mean or peak*"
same  cycle_events         {cycle::events {{1e-6 fall} {2e-6 rise} {3e-6 fall} {4e-6 rise}}} {{entry1 2e-6} {exit1 3e-6} {entry2 4e-6}}

#---- probe levels -------------------------------------------------------------
# A probe at 0.2 V in Phase 1 that steps to 0.5 V at the entry (1 us) and
# back at the exit (3 us); the run ends at 3.05 us, before 100 ns after it.
set probe_dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] guro_probe_[pid]]
file mkdir $probe_dir
set handle [open [file join $probe_dir run_bias.txt] w]
foreach {time value} {0 0.2 0.999e-6 0.2 1.001e-6 0.5 2.999e-6 0.5 3.001e-6 0.2 3.05e-6 0.2} {
    puts $handle "$time $value"
}
close $handle
set probe_levels [cycle::levels {bias mean x} $probe_dir run {{entry1 1e-6} {exit1 3e-6}} 20e-9]
near  cycle_probe_phase1   {dict get $probe_levels bias_phase1_mv} 200.0 1e-6
near  cycle_probe_entry    {dict get $probe_levels bias_entry1_mv} 500.0 1e-6
near  cycle_probe_shift    {dict get $probe_levels bias_entry1_shift_mv} 300.0 1e-6
same  cycle_probe_ends     {dict get $probe_levels bias_exit1_mv} ends
# An entry 15 ns after the start leaves no Phase-1 window; the entry's own
# level still stands
set early_levels [cycle::levels {bias mean x} $probe_dir run {{entry1 15e-9}} 20e-9]
same  cycle_probe_early    {dict get $early_levels bias_phase1_mv} early
same  cycle_probe_early_sh {dict get $early_levels bias_entry1_shift_mv} early
near  cycle_probe_early_lv {dict get $early_levels bias_entry1_mv} 200.0 1e-6
fails cycle_probe_no_entry {cycle::levels {bias mean x} $probe_dir run {{exit1 3e-6}} 20e-9} "*no first entry*"
fails cycle_probe_missing  {cycle::levels {other mean x} $probe_dir run {{entry1 1e-6}} 20e-9} "*no table*"
file delete -force $probe_dir
same  cycle_probe_saves    {cycle::probe_saves {a mean {v(x) - v(y)} b peak {v(y)}}} {v(x) v(y)}
