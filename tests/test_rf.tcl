#-------------------------------------------------------------------------------
# test_rf.tcl   RF windows, envelopes, crossings and worst figures
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib rf.tcl]

#---- windows ------------------------------------------------------------------
near  rf_window_start     {lindex [rf::window 2.5e9 1e-6 100] 0} 0.96e-6 1e-9
near  rf_window_end       {lindex [rf::window 2.5e9 1e-6 100] 1} 1e-6 1e-9
fails rf_window_too_long  {rf::window 2.5e9 10e-9 100} "*do not fit*"
fails rf_window_no_cycles {rf::window 2.5e9 1e-6 0} "*at least one cycle*"
# 480 periods of 2.4 GHz are exactly 200 ns; 2.45 GHz gives 490 periods
near  rf_windows_first    {lindex [rf::windows 2.4e9 1.2e-6 200e-9] 0} 0.8e-6 1e-9
near  rf_windows_middle   {lindex [rf::windows 2.4e9 1.2e-6 200e-9] 1} 1.0e-6 1e-9
near  rf_windows_last     {lindex [rf::windows 2.4e9 1.2e-6 200e-9] 2} 1.0e-6 1e-9
near  rf_windows_end      {lindex [rf::windows 2.4e9 1.2e-6 200e-9] 3} 1.2e-6 1e-9
near  rf_windows_periods  {lindex [rf::windows 2.45e9 1e-6 200e-9] 0} [expr {1e-6 - 980 / 2.45e9}] 1e-9
fails rf_windows_overlap  {rf::windows 2.4e9 0.3e-6 200e-9} "*do not fit*"
fails rf_windows_span     {rf::windows 2.4e9 1.2e-6 0} "*positive time*"
fails rf_windows_garbled  {rf::windows 2.4e9 1.2e-6 2x} "*positive time*"

#---- envelope -----------------------------------------------------------------
near  rf_envelope_late    {rf::envelope tests/cases/rf_sine.txt 15e-9 20e-9} 0.4 0.01
near  rf_envelope_early   {rf::envelope tests/cases/rf_sine.txt 0 9e-9} 0.1 0.01
fails rf_envelope_empty   {rf::envelope tests/cases/rf_sine.txt 30e-9 40e-9} "*no point*"
fails rf_envelope_garbled {rf::envelope tests/cases/rf_garbled.txt 0 1} "*fields*"

#---- crossings ----------------------------------------------------------------
near  rf_crossing_rise    {rf::crossing tests/cases/rf_ramp.txt 0.6 rise} 0.6e-6 1e-6
near  rf_crossing_fall    {rf::crossing tests/cases/rf_ramp.txt 0.6 fall} 1.4e-6 1e-6
near  rf_crossing_after   {rf::crossing tests/cases/rf_ramp.txt 0.3 fall 0.5e-6} 1.7e-6 1e-6
fails rf_crossing_never   {rf::crossing tests/cases/rf_ramp.txt 1.5 rise} "*never crosses*"
fails rf_crossing_missing {rf::crossing tests/cases/no_such_ramp.txt 0.5 rise} "*no table*"

#---- worst --------------------------------------------------------------------
near  rf_worst_floor      {rf::worst {1.3 0.9 1.1} min} 0.9 1e-9
near  rf_worst_floor_rev  {rf::worst {1.1 0.9 1.3} min} 0.9 1e-9
near  rf_worst_ceiling    {rf::worst {5.2 6.1 4.8} max} 6.1 1e-9
near  rf_worst_ceil_rev   {rf::worst {4.8 6.1 5.2} max} 6.1 1e-9
near  rf_worst_negative   {rf::worst {-2.0 0.5} max} 0.5 1e-9
fails rf_worst_empty      {rf::worst {} min} "*no figures*"
fails rf_worst_garbled    {rf::worst {1.0 nan} min} "*not a number*"
fails rf_worst_bound      {rf::worst {1.0 2.0} least} "*bound*"

#---- largest change -----------------------------------------------------------
near  rf_change_negative  {rf::largest_change {0.03 -0.69 0.2}} -0.69 1e-9
near  rf_change_neg_rev   {rf::largest_change {0.2 -0.69 0.03}} -0.69 1e-9
near  rf_change_positive  {rf::largest_change {-0.05 0.12}} 0.12 1e-9
near  rf_change_pos_rev   {rf::largest_change {0.12 -0.05}} 0.12 1e-9
fails rf_change_empty     {rf::largest_change {}} "*no changes*"
fails rf_change_garbled   {rf::largest_change {0.1 failed}} "*not a number*"

#---- resampling ---------------------------------------------------------------
# the ramp of rf_ramp.txt rises to 1.0 at 1 us and falls to 0 at 2 us
near  rf_samples_count    {llength [rf::samples tests/cases/rf_ramp.txt 1.2e-6 0.4e-6]} 8 0
near  rf_samples_rise     {lindex [rf::samples tests/cases/rf_ramp.txt 1.2e-6 0.4e-6] 5} 0.8 1e-6
near  rf_samples_fall     {lindex [rf::samples tests/cases/rf_ramp.txt 1.2e-6 0.4e-6] 7} 0.8 1e-6
near  rf_samples_between  {lindex [rf::samples tests/cases/rf_ramp.txt 0.5e-6 0.25e-6] 3} 0.25 1e-6
near  rf_samples_time     {lindex [rf::samples tests/cases/rf_ramp.txt 1.2e-6 0.4e-6] 6} 1.2e-6 1e-12
fails rf_samples_past_end {rf::samples tests/cases/rf_ramp.txt 3e-6 0.4e-6} "*ends before*"
fails rf_samples_step     {rf::samples tests/cases/rf_ramp.txt 1e-6 0} "*positive step*"
fails rf_samples_garbled  {rf::samples tests/cases/rf_garbled.txt 1e-6 0.1e-6} "*fields*"
near  rf_pwl_lines        {llength [split [rf::pwl {0 0 1 1 2 2 3 3 4 4}] \n]} 2 0
near  rf_last_time        {rf::last_time tests/cases/rf_ramp.txt} 2e-6 1e-12
fails rf_last_garbled     {rf::last_time tests/cases/rf_garbled.txt} "*fields*"
fails rf_last_missing     {rf::last_time tests/cases/no_such_ramp.txt} "*no table*"
near  rf_samples_short_end {llength [rf::samples tests/cases/rf_ramp.txt 2e-6 0.3e-6]} 14 0
