#-------------------------------------------------------------------------------
# test_plan.tcl   candidate codes and the choice by charging
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]
source [file join $root bench lib plan.tcl]

proc plan_case {file} {
    set handle [open $file r]
    set values {}
    foreach line [split [read $handle] \n] {
        if {[string index [string trim $line] 0] eq "#"} continue
        foreach word $line {
            if {[string is double -strict $word]} {
                set word [expr {$word * 1e6}]
            }
            lappend values $word
        }
    }
    close $handle
    return $values
}

#---- candidates ---------------------------------------------------------------
# 2427.49 MHz lies 8.49 MHz above code 8 and 11.81 MHz below code 7
same  plan_candidates_worst    {plan::candidates 2427.49e6 [plan_case tests/cases/plan_resonances.txt]} {8 7}
# 2405 MHz lies 3.4 MHz above code 9 and 14.0 MHz below code 8
same  plan_candidates_low      {plan::candidates 2405e6 [plan_case tests/cases/plan_resonances.txt]} {9 8}
same  plan_candidates_reversed {plan::candidates 2405e6 [lreverse [plan_case tests/cases/plan_resonances.txt]]} {6 7}
# below every resonance the two highest codes are nearest
same  plan_candidates_below    {plan::candidates 2200e6 [plan_case tests/cases/plan_resonances.txt]} {15 14}
same  plan_candidates_tie      {plan::candidates 2.45e9 {2.46e9 2.44e9 2.50e9}} {0 1}
fails plan_candidates_garbled  {plan::candidates 2405e6 [plan_case tests/cases/plan_garbled.txt]} "*code 9*"
fails plan_candidates_missing  {plan::candidates 2405e6 [plan_case tests/cases/plan_absent.txt]} "*no such file*"
fails plan_candidates_one      {plan::candidates 2405e6 {2.41e9}} "*at least 2*"
fails plan_candidates_word     {plan::candidates 2.4e9x {2.41e9 2.39e9}} "*not a number*"
fails plan_candidates_nonumber {plan::candidates 2.4e9 {2.41e9 nan}} "*code 1*"

#---- choice -------------------------------------------------------------------
# the larger charging wins whichever code comes first, and a sign counts
same  plan_pick_first          {plan::pick {8 6.4 7 12.8}} 7
same  plan_pick_second         {plan::pick {7 12.8 8 6.4}} 7
same  plan_pick_negative       {plan::pick {9 -0.74 10 0.37}} 10
same  plan_pick_negative_rev   {plan::pick {10 0.37 9 -0.74}} 10
same  plan_pick_tie            {plan::pick {9 2.5 8 2.5}} 8
same  plan_pick_single         {plan::pick {5 1.1}} 5
fails plan_pick_empty          {plan::pick {}} "*no charging*"
fails plan_pick_garbled        {plan::pick {8 6.4 7 failed}} "*code 7*"
fails plan_pick_odd            {plan::pick {8 6.4 7}} "*missing value*"
