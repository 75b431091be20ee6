#-------------------------------------------------------------------------------
# test_switches.tcl   switch timing and charge measurements
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib switches.tcl]

#---- crossings ----------------------------------------------------------------
near  switches_crossing_rise   {switches::crossing {0 1 2 3} {0 0 2 2} 0.5 rise} 1.25 1e-9
near  switches_crossing_fall   {switches::crossing {0 1 2 3} {2 2 0 0} 0.5 fall} 1.75 1e-9
near  switches_crossing_after  {switches::crossing {0 1 2 3 4} {0 2 0 2 2} 1 rise 1.5} 2.5 1e-9
fails switches_crossing_none   {switches::crossing {0 1 2} {0 0.2 0.3} 0.5 rise} "*no rise*"
fails switches_crossing_uneven {switches::crossing {0 1 2} {0 1} 0.5 rise} "*equal columns*"

#---- drive --------------------------------------------------------------------
same  switches_drive_a_higher  {switches::drive {1.2 1.2} {0.6 0.6} {0.2 1.2}} {1.0 0.0}
same  switches_drive_b_higher  {switches::drive {0.6 0.6} {1.2 1.2} {0.2 1.2}} {1.0 0.0}

#---- break-before-make gap ----------------------------------------------------
# S2 off at 4 ns, S3 on at 16 ns
proc switches_edges {file} {
    return [spice::table [file join $::root tests cases $file] 2]
}
near  switches_gap_apart {
    lassign [switches_edges switches_apart.txt] time opening closing
    expr {1e9 * [switches::gap $time $opening $closing 0.1 0]}
} 12.0 1e-6
# the closing switch is on at 6 ns, the opening one off only at 8 ns
near  switches_gap_overlap {
    lassign [switches_edges switches_overlap.txt] time opening closing
    expr {1e9 * [switches::gap $time $opening $closing 0.1 0]}
} -2.0 1e-6
fails switches_gap_swapped {
    lassign [switches_edges switches_apart.txt] time opening closing
    switches::gap $time $closing $opening 0.1 0
} "*no fall*"
fails switches_gap_short {switches_edges switches_short.txt} "*fields*"
fails switches_gap_absent {switches_edges switches_none.txt} "*no table*"

#---- charge -------------------------------------------------------------------
near  switches_integral_step   {switches::integral {0 1 2 3 4} {0 0 2 2 2} 1 3} 3.0 1e-9
near  switches_integral_inner  {switches::integral {0 4} {0 4} 1 3} 4.0 1e-9
near  switches_average         {switches::average {0 1 2} {-1 -1 -3} 0 2} -1.5 1e-9
fails switches_integral_out    {switches::integral {0 1 2} {1 1 1} 0 3} "*outside*"
fails switches_integral_empty  {switches::integral {0 1 2} {1 1 1} 2 1} "*empty*"

#---- worst case ---------------------------------------------------------------
near  switches_least_first     {switches::worst least {-2.0 3.5}} -2.0 1e-9
near  switches_least_second    {switches::worst least {3.5 -2.0}} -2.0 1e-9
near  switches_most_first      {switches::worst most {150 40}} 150 1e-9
near  switches_most_second     {switches::worst most {40 150}} 150 1e-9
fails switches_worst_empty     {switches::worst least {}} "*no figures*"
fails switches_worst_garbled   {switches::worst most {1.0 nan?}} "*not a number*"
