#-------------------------------------------------------------------------------
# test_tank.tcl   tank peak, Q and band coverage
#-------------------------------------------------------------------------------
source [file join $root bench lib tank.tcl]

#---- peak and Q ---------------------------------------------------------------
# parabola with its vertex at 2.437 GHz on an uneven grid: exact answer
near  tank_peak_parabola     {tank::peak {2.40e9 2.42e9 2.43e9 2.46e9 2.48e9} \
                                  [lmap f {2.40e9 2.42e9 2.43e9 2.46e9 2.48e9} {expr {1.0 - pow(($f - 2.437e9) / 1e8, 2)}}]} \
                              2.437e9 1e-9

# Lorentzian of f0 2.4371 GHz and Q 95 on a log sweep, 4.5 points a bandwidth
proc lorentz {} {
    lassign [spice::table tests/cases/tank_lorentz.txt 2] freqs mags taps
    return [list $freqs $mags $taps]
}
near  tank_peak_lorentz      {tank::peak {*}[lrange [lorentz] 0 1]} 2.4371e9 1e-4
near  tank_quality_lorentz   {tank::quality {*}[lrange [lorentz] 0 1]} 95.0 0.03
near  tank_tap_lorentz       {lassign [lorentz] f m t; expr {[lindex $m 5] / [lindex $t 5]}} 2.0 1e-9

fails tank_peak_garbled      {tank::peak {*}[lrange [spice::table tests/cases/tank_garbled.txt 2] 0 1]} *holds*
fails tank_peak_absent       {spice::table tests/cases/tank_absent.txt 2} "*no table*"
fails tank_peak_empty        {tank::peak {} {}} *needs*
fails tank_peak_word         {tank::peak {2.4e9 2.5e9 2.6e9} {1 2x 1}} *holds*
fails tank_peak_lengths      {tank::peak {2.4e9 2.5e9 2.6e9 2.7e9} {1 2 1}} *against*
fails tank_peak_falling      {tank::peak {2.6e9 2.5e9 2.4e9} {1 2 1}} "*do not rise*"
fails tank_peak_edge         {tank::peak {2.4e9 2.5e9 2.6e9} {1 2 3}} "*no interior peak*"
fails tank_quality_narrow    {tank::quality {2.4e9 2.5e9 2.6e9} {0.9 1 0.9}} "*-3 dB*"

#---- band coverage ------------------------------------------------------------
# Midpoints 2.4075 (17.5 MHz), 2.4375 and 2.46 GHz; edges 10 MHz away.
set spread {2.39e9 2.425e9 2.45e9 2.47e9 2.50e9}
near  tank_gap_rising        {tank::gap $spread 2.40e9 2.48e9} 17.5e6 1e-9
near  tank_gap_falling       {tank::gap [lreverse $spread] 2.40e9 2.48e9} 17.5e6 1e-9
near  tank_worst_rising      {tank::worst_frequency $spread 2.40e9 2.48e9} 2.4075e9 1e-12
near  tank_worst_falling     {tank::worst_frequency [lreverse $spread] 2.40e9 2.48e9} 2.4075e9 1e-12

# the worst point is a band edge
near  tank_worst_low_edge    {tank::worst_frequency {2.49e9 2.47e9 2.45e9 2.43e9} 2.40e9 2.48e9} 2.40e9 1e-12
near  tank_gap_low_edge      {tank::gap {2.49e9 2.47e9 2.45e9 2.43e9} 2.40e9 2.48e9} 30e6 1e-9
near  tank_worst_high_edge   {tank::worst_frequency {2.45e9 2.43e9 2.41e9} 2.40e9 2.48e9} 2.48e9 1e-12
near  tank_gap_single        {tank::gap {2.41e9} 2.40e9 2.48e9} 70e6 1e-9

fails tank_gap_empty         {tank::gap {} 2.40e9 2.48e9} *needs*
fails tank_gap_word          {tank::gap {2.41e9 none} 2.40e9 2.48e9} *holds*
fails tank_gap_band          {tank::gap {2.41e9 2.45e9} 2.48e9 2.40e9} *empty*

#---- best code ----------------------------------------------------------------
same  tank_best_falling      {tank::best_code 2.44e9 {2.50e9 2.46e9 2.43e9 2.40e9}} 2
same  tank_best_rising       {tank::best_code 2.44e9 {2.40e9 2.43e9 2.46e9 2.50e9}} 1
same  tank_best_tie          {tank::best_code 2.44e9 {2.46e9 2.45e9 2.43e9}} 1
same  tank_best_above        {tank::best_code 2.60e9 {2.59e9 2.57e9}} 0
fails tank_best_word         {tank::best_code 2.44e9 {2.45e9 x}} *holds*
fails tank_best_empty        {tank::best_code 2.44e9 {}} *needs*

#---- waveforms ----------------------------------------------------------------
# ramp of 0.5 V/us from 0 to 3 us with a 20 mV ripple: mean of the last 1 us
# is 1.25 V, and 1.0 V is first passed at 2 us
proc ramp {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 1e-8}]
        lappend times $time
        lappend values [expr {0.5e6 * $time + 0.02 * (($i % 2) ? 1 : -1)}]
    }
    return [list $times $values]
}
near  tank_settled_ramp      {tank::settled [ramp] 1e-6} 1.25 2e-3
near  tank_crossing_ramp     {tank::rising_crossing [ramp] 1.0} 2.0e-6 0.02
same  tank_crossing_never    {tank::rising_crossing [ramp] 2.0} {}
# falling through the level does not count: only the second, rising pass
near  tank_crossing_falling  {tank::rising_crossing {{0 1e-6 2e-6 3e-6} {1.5 0.5 0.5 1.5}} 1.0} 2.5e-6 1e-9
fails tank_settled_short     {tank::settled {{0 1e-9} {1 1}} 1e-6} *shorter*
fails tank_settled_garbled   {tank::settled {{0 1e-9 2e-9} {1 x 1}} 1e-9} *holds*
fails tank_crossing_columns  {tank::rising_crossing {{0 1e-9 2e-9}} 1.0} "*times and values*"
fails tank_crossing_lengths  {tank::rising_crossing {{0 1e-9 2e-9} {1 2}} 1.0} *against*

#---- in-band step -------------------------------------------------------------
# steps 30, 20 and 25 MHz; only the 20 and 25 MHz pairs reach into the band
set ladder {2.53e9 2.50e9 2.48e9 2.455e9}
near  tank_band_step_falling {tank::band_step $ladder 2.40e9 2.48e9} 25e6 1e-9
near  tank_band_step_rising  {tank::band_step [lreverse $ladder] 2.40e9 2.48e9} 25e6 1e-9
# a pair that straddles the whole band still counts
near  tank_band_step_across  {tank::band_step {2.39e9 2.49e9 2.60e9} 2.40e9 2.48e9} 100e6 1e-9
fails tank_band_step_outside {tank::band_step {2.50e9 2.55e9} 2.40e9 2.48e9} "*span*"
fails tank_band_step_one     {tank::band_step {2.44e9} 2.40e9 2.48e9} *needs*
fails tank_band_step_word    {tank::band_step {2.44e9 2.4x9} 2.40e9 2.48e9} *holds*

#---- share that does not follow the MIM ---------------------------------------
# 40% fixed and 60% MIM: MIM up 10% gives C 1.06, MIM down 10% gives C 0.94
proc moved {factor} {
    expr {2.5e9 / sqrt(0.4 + 0.6 * $factor)}
}
near  tank_share_up          {tank::fixed_share 2.5e9 [moved 1.10] 1.10} 0.40 1e-9
near  tank_share_down        {tank::fixed_share 2.5e9 [moved 0.90] 0.90} 0.40 1e-9
# a tank that follows the MIM entirely, and one that does not follow it at all
near  tank_share_none        {tank::fixed_share 2.5e9 [expr {2.5e9 / sqrt(1.1)}] 1.10} 0.0 1e-9
near  tank_share_all         {tank::fixed_share 2.5e9 2.5e9 1.10} 1.0 1e-9
# resonances given in the wrong order read far from 0.4
near  tank_share_swapped     {tank::fixed_share [moved 1.10] 2.5e9 1.10} 1.5660 1e-3
fails tank_share_no_move     {tank::fixed_share 2.5e9 2.4e9 1.0} "*moves nothing*"
fails tank_share_zero        {tank::fixed_share 0 2.4e9 1.1} "*positive*"
fails tank_share_word        {tank::fixed_share 2.5e9 none 1.1} *holds*

#---- MIM-moved header ---------------------------------------------------------
proc mim_case {header} {
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) [file join $::root build tests]
    file mkdir $::env(SIGNOFF_DIR)
    set status [catch {tank::mim_header 1.1 test_mim} path]
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_DIR)
    if {$status} {
        error $path
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regexp {\.include (\S+_cap\.spice)} $text -> copy
    set handle [open $copy r]
    set text [read $handle]
    close $handle
    regexp -line {^\.param sw_cap_mim_ca = .*$} $text line
    return $line
}
same  tank_mim_header        {mim_case tests/cases/tank_header.spice} \
    ".param sw_cap_mim_ca = {1.1 * (2e-15+corner_factor*0.0 + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1))}"
fails tank_mim_header_nocap  {mim_case tests/cases/tank_header_nocap.spice} "*not one*"
fails tank_mim_header_twice  {mim_case tests/cases/tank_header_twice.spice} "*one line*"
fails tank_mim_header_absent {mim_case tests/cases/tank_header_absent.spice} "*no such file*"
fails tank_mim_header_unit   {tank::mim_header 1.0} "*moves nothing*"
fails tank_mim_header_unset  {tank::mim_header 1.1} "*SIGNOFF_*not set*"

#---- settled value from three windows -----------------------------------------
# 1 nA decaying by half a window towards -0.2 nA: 0.3, -0.1 and -0.15 nA
near  tank_extrapolate_decay   {tank::extrapolate 0.6e-9 0.2e-9 0.0} -0.2e-9 1e-9
near  tank_extrapolate_rising  {tank::extrapolate -0.6e-9 -0.2e-9 0.0} 0.2e-9 1e-9
# a ratio of 0.25: 1.0, 0.5, 0.375 gives 0.375 - 0.125 * 0.25 / 0.75
near  tank_extrapolate_fast    {tank::extrapolate 1.0 0.5 0.375} 0.33333333 1e-6
# no steady decay: the last mean stands
near  tank_extrapolate_swing   {tank::extrapolate 1.0 0.5 0.8} 0.8 1e-12
near  tank_extrapolate_growing {tank::extrapolate 1.0 1.5 2.5} 2.5 1e-12
near  tank_extrapolate_flat    {tank::extrapolate 0.7 0.7 0.7} 0.7 1e-12
fails tank_extrapolate_word    {tank::extrapolate 1.0 x 0.5} *holds*
fails tank_extrapolate_short   {tank::extrapolate 1.0 0.5} "*wrong # args*"

#---- trapezoidal warping ------------------------------------------------------
near  tank_warp_10ps         {lindex [tank::warp {2.442e9 2.4e9} 1e-11] 0} 2.437226e9 1e-6
near  tank_warp_order        {lindex [tank::warp {2.442e9 2.4e9} 1e-11] 1} 2.395468e9 1e-6
near  tank_warp_20ps         {lindex [tank::warp {2.442e9} 2e-11] 0} 2.423103e9 1e-6
fails tank_warp_zero_step    {tank::warp {2.44e9} 0} "*positive*"
fails tank_warp_garbled      {tank::warp {2.44e9 abc} 1e-11} "*resonances*"
