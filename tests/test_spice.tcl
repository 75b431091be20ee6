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
# A singular matrix met on the way to an operating point that a later
# stepping reaches passes; one where no stepping completes, or one met in
# the transient itself, fails.
same  spice_check_op_recovered {spice::check t [read [open tests/cases/spice_op_recovered.log]]} ""
fails spice_check_op_failed    {spice::check t [read [open tests/cases/spice_op_failed.log]]} "*singular matrix*"
fails spice_check_tran         {spice::check t [read [open tests/cases/spice_tran_singular.log]]} "*singular matrix*"
fails spice_check_error        {spice::check t "Note: x\nError: no such node\n"} "*no such node*"
