#-------------------------------------------------------------------------------
# aux.tcl   VAUX from cold start, and its clamp
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] lib band.tcl]

set frequency 2.40e9
set period    [expr {1.0 / $frequency}]
set levels    {0.2 0.4 0.6}

# Unpowered main rectifier: VC1 and VRECT held at 0 V, threshold pins at 0
set unpowered [join {
    "vc1s  vc1h  0      dc 0"
    "rc1s  vc1h  vc1    10"
    "vrs   vrh   0      dc 0"
    "rrs   vrh   vrect  10"
    "vths  thl   0      dc 0"
    "rth0  thl   th0    1k"
    "rth1  thl   th1    1k"
    "rth2  thl   th2    1k"
} \n]

#---- RF transient from 0 V ----------------------------------------------------
# STRAPS lists, for t0 to t3, "vaux" or "vss": the level each pin is tied to
# through 1 kOhm, RELTOL the relative tolerance. Returns the time and VAUX
# columns. At a loose tolerance the integration error alone lifts VAUX up to
# about five times faster than a converged run (reltol 1e-6) does, so a
# figure read at 1e-4 is an upper bound (GURO design failures, 4.3).
proc cold_start {name straps stop reltol} {
    global frequency period unpowered
    set dir [spice::workdir]
    set step [expr {$period / 40.0}]

    set deck {}
    lappend deck "* $name   cold start of VAUX at 2.40 GHz"
    lappend deck [spice::preamble]
    lappend deck ".param prf_dbm=-15 frf=$frequency rf_on=1 kick=0"
    lappend deck "xant  rfp rfn 0 antenna"
    lappend deck "xdut  rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 guro"
    lappend deck $unpowered
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [lindex $straps $bit]
        lappend deck "rt$bit  [expr {$level eq "vaux" ? "vaux" : "0"}] t$bit 1k"
    }
    lappend deck ".options reltol=$reltol"
    lappend deck ".save v(vaux)"
    lappend deck ".control"
    lappend deck "tran $step $stop 0 $step uic"
    lappend deck "wrdata [file join $dir $name.txt] v(vaux)"
    lappend deck ".endc"
    lappend deck ".end"

    file delete -force [file join $dir $name.txt]
    spice::run $name [join $deck \n]
    return [spice::table [file join $dir $name.txt] 1]
}

#---- charging current ---------------------------------------------------------
# VAUX held at LEVEL through 100 Ohm, code 0, main rectifier unpowered. The
# current into VAUX is averaged over whole carrier cycles in WINDOWS equal
# windows that end at STOP; positive charges VAUX. Returns the averages.
# The stage nodes are coupled through MIM and settle at picoamps, about 1 us
# a time constant, so the settled current is extrapolated from the windows.
# reltol is 1e-4: with VAUX held, 1e-4 and 1e-5 agree within 3%, and 1e-4
# takes about 40% less time.
proc charging {level stop windows span} {
    global frequency period unpowered
    set name aux_charge_[string map {. p} $level]
    set step [expr {$period / 40.0}]

    set deck {}
    lappend deck "* $name   VAUX charging current at $level V"
    lappend deck [spice::preamble]
    lappend deck ".param prf_dbm=[rf::power] frf=$frequency rf_on=1 kick=0"
    lappend deck "xant  rfp rfn 0 antenna"
    lappend deck "xdut  rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 guro"
    lappend deck $unpowered
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend deck "rt$bit  0 t$bit 1k"
    }
    lappend deck "vauxs vauxh 0      dc $level"
    lappend deck "rauxs vauxh vaux   100"
    lappend deck ".options reltol=1e-4"
    lappend deck ".save i(vauxs)"
    lappend deck ".control"
    lappend deck "tran $step $stop 0 $step"
    set names {}
    for {set k 0} {$k < $windows} {incr k} {
        set end [expr {$stop - ($windows - 1 - $k) * $span}]
        lassign [rf::window $frequency $end [expr {int($span * $frequency)}]] from to
        lappend deck "meas tran iaux$k avg i(vauxs) from=$from to=$to"
        lappend deck "echo \"iaux$k = \$&iaux$k\""
        lappend names iaux$k
    }
    lappend deck ".endc"
    lappend deck ".end"

    set figures [spice::figures [spice::run $name [join $deck \n] $names]]
    return [lmap key $names {spice::figure $figures $key}]
}

#---- clamp --------------------------------------------------------------------
# 10 uA into VAUX with no carrier
proc clamp {} {
    global unpowered
    set deck {}
    lappend deck "* aux_clamp   VAUX clamp at 10 uA"
    lappend deck [spice::preamble]
    lappend deck ".param prf_dbm=-15 frf=2.4e9 rf_on=0 kick=0"
    lappend deck "xant  rfp rfn 0 antenna"
    lappend deck "xdut  rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 guro"
    lappend deck $unpowered
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend deck "rt$bit  0 t$bit 1k"
    }
    lappend deck "iclamp  0 vaux dc 10u"
    lappend deck ".control"
    lappend deck "op"
    lappend deck "echo \"vaux_clamp = \$&v(vaux)\""
    lappend deck ".endc"
    lappend deck ".end"
    set log [spice::run aux_clamp [join $deck \n]]
    return [spice::figure [spice::figures $log] vaux_clamp]
}

#---- runs ---------------------------------------------------------------------
# The argument picks the part: the clamp alone (CI), the charging currents
# (CI), or the 3 us cold start, which is left to make coldstart for its
# run time.
set part [lindex $argv 0]
if {$part ni {clamp start charging}} {
    puts stderr "aux: the part must be clamp, start or charging, not '$part'"
    exit 1
}

if {$part eq "clamp"} {
    if {[catch {set clamp_v [clamp]} message]} {
        puts stderr "aux: $message"
        exit 1
    }
    spice::print vaux_clamp_v_10ua $clamp_v %.4f
    exit 0
}

if {$part eq "charging"} {
    if {[catch {
        set charges {}
        foreach level $levels {
            set means [charging $level 700e-9 3 200e-9]
            dict set charges $level [list [tank::extrapolate {*}$means] [lindex $means end]]
        }
    } message]} {
        puts stderr "aux: $message"
        exit 1
    }

    set least ""
    dict for {level values} $charges {
        lassign $values settled last
        set label [string map {. v} $level]
        spice::print aux_charge_${label}_na [expr {$settled * 1e9}] %.4f
        spice::print aux_charge_${label}_last_na [expr {$last * 1e9}] %.4f
        if {$least eq "" || $settled < $least} {
            set least $settled
        }
    }
    spice::print aux_charge_min_na [expr {$least * 1e9}] %.4f
    exit 0
}

if {[catch {
    set resonances [tank::warp [tank::resonances [tank::phase1] aux_codes] [expr {$period / 40.0}]]
    set code [tank::best_code $frequency $resonances]
    set straps {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend straps [expr {(($code >> $bit) & 1) ? "vaux" : "vss"}]
    }

    set clamp_v [clamp]
    # A miss read on the upper bound at 1e-4 is a miss; a level that reaches
    # the 1.2 V the block benches assume is read again at 1e-5 (38 minutes a
    # corner, against 11 at 1e-4), and that figure stands.
    set reltol 1e-4
    set strapped [cold_start aux_strapped $straps 3e-6 $reltol]
    if {[tank::settled $strapped 10e-9] >= 1.2} {
        set reltol 1e-5
        set strapped [cold_start aux_strapped_fine $straps 3e-6 $reltol]
    }
} message]} {
    puts stderr "aux: $message"
    exit 1
}

#---- figures ------------------------------------------------------------------
spice::print code_2400 $code %d
spice::print vaux_strapped_reltol $reltol %g
spice::print vaux_strapped_v [tank::settled $strapped 10e-9] %.4f
set crossing [tank::rising_crossing $strapped 1.0]
if {$crossing eq ""} {
    puts "t_vaux_1v_us: VAUX stays below 1.0 V for the whole 3 us"
} else {
    spice::print t_vaux_1v_us [expr {$crossing * 1e6}] %.3f
}
spice::print vaux_clamp_v_10ua $clamp_v %.4f
