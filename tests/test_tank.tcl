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
