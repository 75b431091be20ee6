#-------------------------------------------------------------------------------
# test_spice.tcl   result files of command benches
#-------------------------------------------------------------------------------
source [file join $root bench lib spice.tcl]

near  spice_figure_read    {spice::figure [spice::figures "a = 1\nic1_net_ua = 1.25e0\n"] ic1_net_ua} 1.25 1e-9
same  spice_figure_last    {spice::figure [spice::figures "x = 1\nx = 2\n"] x} 2
fails spice_figure_missing {spice::figure [spice::figures "x = 1\n"] y} *missing*
near  spice_table_column   {lindex [lindex [spice::table tests/cases/table_two.txt 2] 2] 1} -3.0 1e-9
fails spice_table_garbled  {spice::table tests/cases/table_garbled.txt 1} *holds*
fails spice_table_absent   {spice::table tests/cases/no_such_table.txt 1} "*no table*"
