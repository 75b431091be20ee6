#-------------------------------------------------------------------------------
# test_trim.tcl   threshold crossings, trim choice and lag
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib trim.tcl]

#---- crossings ----------------------------------------------------------------
near  trim_vh_rise      {trim::crossing [spice::table tests/cases/trim_ramp.txt 2] rise} 0.59   0.001
near  trim_vl_fall      {trim::crossing [spice::table tests/cases/trim_ramp.txt 2] fall} 0.50   0.001
# trim_return: VC1 jumps from 0.52 to 0.48 V at the fall; VL is 0.52 V
near  trim_vl_jump      {trim::crossing [spice::table tests/cases/trim_return.txt 2] fall} 0.52   0.001
fails trim_edge_bad     {trim::crossing [spice::table tests/cases/trim_ramp.txt 2] up} *edge*
fails trim_never_armed  {trim::crossing [spice::table tests/cases/trim_low.txt 2] rise} *never*
fails trim_garbled      {trim::crossing [spice::table tests/cases/trim_garbled.txt 2] rise} *holds*
fails trim_missing      {trim::crossing [spice::table tests/cases/trim_none.txt 2] rise} "*no table*"

#---- code choice --------------------------------------------------------------
same  trim_choose_up    {trim::choose {0 0.70 1 0.61 2 0.58} 0.60} 1
same  trim_choose_down  {trim::choose {2 0.58 1 0.61 0 0.70} 0.60} 1
same  trim_choose_high  {trim::choose {3 0.59 4 0.605} 0.60} 4
same  trim_choose_low   {trim::choose {4 0.605 3 0.59} 0.60} 4
same  trim_choose_tie   {trim::choose {5 0.58 2 0.62} 0.60} 2
fails trim_choose_none  {trim::choose {} 0.60} "*no code*"
fails trim_choose_bad   {trim::choose {1 x} 0.60} "*VH*"

#---- lag ----------------------------------------------------------------------
near  trim_lag_known    {trim::lag [spice::table tests/cases/trim_lag.txt 2] 0.25 0.55} 0.2e-6 0.02
fails trim_lag_short    {trim::lag [spice::table tests/cases/trim_lag.txt 2] 0.25 0.9} "*does not pass*"

#---- below VL -----------------------------------------------------------------
# trim_return: VL at 0.52 V, then two rises back into Phase 2 (at 0.43 V
# and 0.38 V), low again at 0.30 V; trim_stuck never leaves Phase 2
same  trim_returns_two  {trim::returns [spice::table tests/cases/trim_return.txt 2]} 2
same  trim_returns_none {trim::returns [spice::table tests/cases/trim_ramp.txt 2]} 0
fails trim_returns_novl {trim::returns [spice::table tests/cases/trim_stuck.txt 2]} "*no fall*"
fails trim_returns_bad  {trim::returns [spice::table tests/cases/trim_garbled.txt 2]} *holds*
same  trim_floor_low    {trim::floor [spice::table tests/cases/trim_return.txt 2]} {0.30 0.004}
same  trim_floor_stuck  {trim::floor [spice::table tests/cases/trim_stuck.txt 2]} {0.30 0.29}
fails trim_floor_bad    {trim::floor [spice::table tests/cases/trim_garbled.txt 2]} *holds*
near  trim_peak         {trim::peak [spice::table tests/cases/trim_return.txt 2]} 0.80 0.001
fails trim_peak_bad     {trim::peak [spice::table tests/cases/trim_garbled.txt 2]} *holds*
