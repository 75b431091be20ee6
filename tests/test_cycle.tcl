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
