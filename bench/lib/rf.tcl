#-------------------------------------------------------------------------------
# rf.tcl   RF averaging windows, envelopes and crossings
#-------------------------------------------------------------------------------
namespace eval rf {
    # time step of the RF transients, 41 points a carrier period
    variable step 10e-12
}

# Window of exactly CYCLES carrier periods that ends at TEND, as {from to}.
proc rf::window {freq tend cycles} {
    if {$freq <= 0 || $cycles < 1} {
        error "rf: window needs a positive frequency and at least one cycle"
    }
    set span [expr {double(int($cycles)) / $freq}]
    if {$span > $tend} {
        error "rf: $cycles cycles at $freq Hz do not fit before $tend s"
    }
    return [list [expr {$tend - $span}] $tend]
}

# The last two windows of whole carrier periods before TEND, each as near
# SPAN as whole periods allow, as {from to from to}: the earlier one first.
proc rf::windows {freq tend span} {
    if {![spice::number $span] || $span <= 0} {
        error "rf: window span must be a positive time, not '$span'"
    }
    set cycles [expr {int(round($span * $freq))}]
    lassign [rf::window $freq $tend $cycles] from to
    if {2.0 * $cycles / $freq > $tend * (1.0 + 1e-9)} {
        error "rf: two windows of $cycles cycles at $freq Hz do not fit before $tend s"
    }
    return [concat [rf::window $freq $from $cycles] [list $from $to]]
}

# Largest magnitude of a wrdata vector between FROM and TO.
proc rf::envelope {file from to} {
    lassign [spice::table $file 1] times values
    set peak -1.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    if {$peak < 0} {
        error "rf: $file holds no point between $from and $to"
    }
    return $peak
}

# First time at which a wrdata vector crosses LEVEL in DIRECTION (rise or
# fall), interpolated between points.
proc rf::crossing {file level direction {after 0.0}} {
    lassign [spice::table $file 1] times values
    set previous {}
    foreach time $times value $values {
        if {$time < $after} continue
        if {$previous ne {}} {
            lassign $previous t0 v0
            set rising  [expr {$v0 < $level && $value >= $level}]
            set falling [expr {$v0 > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    if {$direction ni {rise fall}} {
        error "rf: direction must be rise or fall, not $direction"
    }
    error "rf: $file never crosses $level ($direction)"
}

# The worst of several figures: the least for a floor, the largest for a
# ceiling.
proc rf::worst {values bound} {
    if {[llength $values] == 0} {
        error "rf: no figures to choose from"
    }
    foreach value $values {
        if {![spice::number $value]} {
            error "rf: '$value' is not a number"
        }
    }
    switch -- $bound {
        min     { return [tcl::mathfunc::min {*}$values] }
        max     { return [tcl::mathfunc::max {*}$values] }
        default { error "rf: bound must be min or max, not $bound" }
    }
}

# The change of largest magnitude among several, with its sign.
proc rf::largest_change {values} {
    if {[llength $values] == 0} {
        error "rf: no changes to choose from"
    }
    set largest {}
    foreach value $values {
        if {![spice::number $value]} {
            error "rf: change '$value' is not a number"
        }
        if {$largest eq {} || abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

#---- block-bench decks --------------------------------------------------------
# Trim pins driven through 1 kOhm: a 1 is 1.2 V, a 0 is VSS.
proc rf::trim_pins {code threshold} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set value [expr {(($code >> $bit) & 1) ? 1.2 : 0}]
        lappend lines "vt$bit    t${bit}s 0 $value"
        lappend lines "rt$bit    t${bit}s t$bit 1k"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set value [expr {(($threshold >> $bit) & 1) ? 1.2 : 0}]
        lappend lines "vth$bit   th${bit}s 0 $value"
        lappend lines "rth$bit   th${bit}s th$bit 1k"
    }
    return [join $lines \n]
}

# A transient deck of the antenna and guro_core with VC1 and VRECT held
# through 1 Ohm, the phase driven through 100 kOhm and the trim pins through
# 1 kOhm. SETTINGS is a dict: frf prf_dbm rf_on kick code threshold vc1
# vrect phase load tstop save control ib1. A non-empty ib1 (for example 35n)
# feeds guro_rect's bias from a bench source out of VC1 in place of the
# reference.
proc rf::deck {settings} {
    set defaults [dict create prf_dbm -15 rf_on 1 kick 0 threshold 4 load 0 \
                      save {} control {} ib1 {}]
    set settings [dict merge $defaults $settings]
    foreach key {frf code vc1 vrect phase tstop} {
        if {![dict exists $settings $key]} {
            error "rf: deck needs $key"
        }
    }
    dict with settings {}

    set lines {}
    lappend lines "* GURO block bench"
    lappend lines [spice::preamble]
    lappend lines ".param prf_dbm=$prf_dbm frf=$frf rf_on=$rf_on kick=$kick"
    lappend lines "xant   rfp rfn 0 antenna"
    if {$ib1 eq {}} {
        lappend lines ".include $spice::root/bench/core.spice"
        lappend lines "xdut   rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 phase guro_core"
    } else {
        lappend lines ".include $spice::root/bench/core_ib1.spice"
        lappend lines "xdut   rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 phase ib1 guro_core_ib1"
        lappend lines "iib1   vc1 ib1 $ib1"
    }
    lappend lines "vc1    vc1s 0 $vc1"
    lappend lines "rc1    vc1s vc1 1"
    lappend lines "vrect  vrects 0 $vrect"
    lappend lines "rrect  vrects vrect 1"
    if {$load} {
        lappend lines "rload  vrect 0 1.8meg"
    }
    set level [expr {$phase ? $vc1 : 0}]
    lappend lines "vphase phases 0 $level"
    lappend lines "rphase phases phase 100k"
    lappend lines [rf::trim_pins $code $threshold]
    lappend lines "rvaux  vaux 0 100meg"
    lappend lines ".save i(vc1) i(vrect) v(rfp) v(rfn) $save"
    lappend lines ".control"
    lappend lines "tran $rf::step $tstop 0 $rf::step"
    lappend lines $control
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# Carrier level of the run: the row's prf_dbm where signoff passes one.
proc rf::power {} {
    foreach name {SIGNOFF_PRF_DBM SIGNOFF_prf_dbm} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            return $::env($name)
        }
    }
    return -15
}

# A transient deck of the antenna and the whole top level, C1 inside it,
# VRECT on C2 (1 nF, off chip) beside 1.8 MOhm, the trim pins through
# 1 kOhm. SETTINGS is a dict: frf prf_dbm rf_on code threshold vc1_start
# vrect_start vc1_drive drive_ohms tstop save before control. BEFORE holds
# control lines placed ahead of the transient, such as a stop. vc1_drive, when
# given, is a source expression that drives VC1 through drive_ohms (1 kOhm
# unless given) in place of the preset.
proc rf::top_deck {settings} {
    set defaults [dict create prf_dbm -15 rf_on 1 threshold 4 vc1_drive {} \
                      drive_ohms 1k vrect_start 1.2 save {} before {} control {} \
                      step $rf::step]
    set settings [dict merge $defaults $settings]
    foreach key {frf code tstop} {
        if {![dict exists $settings $key]} {
            error "rf: top deck needs $key"
        }
    }
    dict with settings {}

    set lines {}
    lappend lines "* GURO whole-circuit bench"
    lappend lines [spice::preamble]
    lappend lines ".param prf_dbm=$prf_dbm frf=$frf rf_on=$rf_on kick=0"
    lappend lines "xant   rfp rfn 0 antenna"
    lappend lines "xdut   rfp rfn vrect vc1 vaux 0 t0 t1 t2 t3 th0 th1 th2 guro"
    lappend lines "c2     vrect 0 1n"
    lappend lines "rload  vrect 0 1.8meg"
    lappend lines [rf::trim_pins $code $threshold]
    lappend lines "rvaux  vaux 0 100meg"
    # The level-shifter latch and the decision are set to Phase 1, since an
    # operating point can leave a latch metastable, and between VL and VH
    # the decision has two stable states.
    if {$vc1_drive ne {}} {
        lappend lines "vc1    vc1s 0 $vc1_drive"
        lappend lines "rc1    vc1s vc1 $drive_ohms"
        lappend lines ".ic v(vrect)=$vrect_start v(xdut.phase)=0"
    } else {
        if {![dict exists $settings vc1_start]} {
            error "rf: top deck needs vc1_start or vc1_drive"
        }
        lappend lines ".ic v(vc1)=$vc1_start v(vrect)=$vrect_start v(xdut.phase)=0"
    }
    lappend lines ".ic v(xdut.xctrl.q)=0 v(xdut.xctrl.qb)=$vrect_start"
    lappend lines ".save v(vc1) v(vrect) v(rfp) v(rfn) v(xdut.phase) $save"
    lappend lines ".control"
    lappend lines $before
    lappend lines "tran $step $tstop 0 $step"
    lappend lines $control
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# VH of the whole circuit at this corner and threshold code: VC1 ramped
# slowly without a carrier until the comparator asserts the phase.
proc rf::threshold {name code threshold} {
    set dir [spice::workdir]
    set ramp "pwl(0 0.50 150u 0.70)"
    set control [join [list \
        "let vdecision = v(xdut.phase) - 0.5 * v(vc1)" \
        "wrdata [file join $dir ${name}_vc1.txt] v(vc1)" \
        "wrdata [file join $dir ${name}_phase.txt] vdecision"] \n]
    set deck [rf::top_deck [dict create frf 2.44e9 rf_on 0 code $code \
                 threshold $threshold vc1_drive $ramp tstop 150u step 5n \
                 control $control]]
    spice::run $name $deck
    set time [rf::crossing [file join $dir ${name}_phase.txt] 0.0 rise]
    return [rf::value_at [file join $dir ${name}_vc1.txt] $time]
}

# Last time of a wrdata vector.
proc rf::last_time {file} {
    lassign [spice::table $file 1] times values
    if {[llength $times] == 0} {
        error "rf: $file holds no point"
    }
    return [lindex $times end]
}

# Value of a wrdata vector at TIME, interpolated.
proc rf::value_at {file time} {
    lassign [spice::table $file 1] times values
    set previous {}
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous eq {}} {
                return $value
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $value
            }
            return [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    error "rf: $file ends before $time s"
}

# A wrdata vector resampled every STEP from 0 to UNTIL, interpolated, as a
# flat list of times and values for a PWL source.
proc rf::samples {file until step} {
    if {$step <= 0 || $until <= 0} {
        error "rf: samples need a positive step and end"
    }
    lassign [spice::table $file 1] times values
    set count [expr {int(floor($until / $step * (1.0 + 1e-12)))}]
    set points {}
    set k 0
    set previous {}
    foreach t $times value $values {
        while {$k <= $count && $k * $step <= $t} {
            set time [expr {$k * $step}]
            if {$previous eq {} || $t == [lindex $previous 0]} {
                lappend points $time $value
            } else {
                lassign $previous t0 v0
                lappend points $time [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
            }
            incr k
        }
        set previous [list $t $value]
    }
    if {$k <= $count} {
        error "rf: $file ends before [expr {$count * $step}] s"
    }
    return $points
}

# PWL source text of a flat list of times and values, four pairs a line.
proc rf::pwl {points} {
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        lappend lines [join [lrange $points $i [expr {$i + 7}]]]
    }
    return "pwl([join $lines "\n+ "])"
}

# Worst in-band frequency of this corner's tank, its best code and the
# circuit's own VH there, as a dict.
proc rf::plan {name threshold low high} {
    set resonances [tank::warp [tank::resonances [tank::phase1] ${name}_codes] $rf::step]
    set worst [tank::worst_frequency $resonances $low $high]
    set code  [tank::best_code $worst $resonances]
    set vh    [rf::threshold ${name}_vh $code $threshold]
    return [dict create worst $worst code $code vh $vh]
}
