package require Tcl 8.6
source [file join [file dirname [info script]] signal.tcl]

namespace eval phases {
    # Data columns after time, as benches/clk.sp writes them
    variable columns {p1 p1b p2 p2b gp inp c1p gn inn c1n levelp tp leveln tn vth_rank1 vth_rank2}
}

# EDGES

# Times at which values cross level, interpolated linearly, as a list of {time direction}
# with direction 1 for rising and -1 for falling. A point exactly at level counts as below.
proc phases::crossings {times values level} {
    set result {}
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne {} && (($previous > $level) != ($v > $level))} {
            set at [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
            lappend result [list $at [expr {$v > $level ? 1 : -1}]]
        }
        set previous_time $t
        set previous $v
    }
    return $result
}

# Times of the crossings in one direction.
proc phases::edges {crossings direction} {
    set result {}
    foreach crossing $crossings {
        lassign $crossing t sense
        if {$sense == $direction} {
            lappend result $t
        }
    }
    return $result
}

# Intervals {start end} in which values lie above level. One that is already above at the
# first point starts at -Inf, and one still above at the last point ends at Inf.
proc phases::intervals {times values level} {
    set result {}
    set start {}
    if {[lindex $values 0] > $level} {
        set start -Inf
    }
    foreach crossing [crossings $times $values $level] {
        lassign $crossing t sense
        if {$sense > 0} {
            set start $t
        } else {
            lappend result [list $start $t]
            set start {}
        }
    }
    if {$start ne {}} {
        lappend result [list $start Inf]
    }
    return $result
}

# Intervals of positive length in which one of first and one of second are both open.
proc phases::overlaps {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            set start [expr {max([lindex $a 0], [lindex $b 0])}]
            set end [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$end > $start} {
                lappend result [list $start $end]
            }
        }
    }
    return $result
}

# Items of a list of times that lie in the period [low, high).
proc phases::within {times low high} {
    lmap t $times {
        if {$t < $low || $t >= $high} continue
        set t
    }
}

# SWITCH DRIVE

# Gate drive of the rank-1 switches above their threshold, the larger of the two sides. The
# source of an NMOS switch is the lower of its input and C1 terminals.
proc phases::rank1_drive {data} {
    lmap gp [dict get $data gp] inp [dict get $data inp] c1p [dict get $data c1p] \
        gn [dict get $data gn] inn [dict get $data inn] c1n [dict get $data c1n] vth [dict get $data vth_rank1] {
        expr {max($gp - min($inp, $c1p), $gn - min($inn, $c1n)) - $vth}
    }
}

# Source-gate drive of the rank-2 PMOS switches above their threshold, the larger of the two
# sides. The source is the higher of the follower and C2 terminals, and both gates are p2b.
proc phases::rank2_drive {data} {
    lmap gate [dict get $data p2b] levelp [dict get $data levelp] tp [dict get $data tp] \
        leveln [dict get $data leveln] tn [dict get $data tn] vth [dict get $data vth_rank2] {
        expr {max($levelp, $tp, $leveln, $tn) - $gate - abs($vth)}
    }
}

# ORDER

# Faults of each of count periods from start, one list of reasons a period (empty when the
# period is clean). A period is faulty when both switches are on at once anywhere in it, or
# when a switch does not turn on exactly once in it, or a phase does not start exactly one
# pulse in it. rank1 and rank2 are on-intervals, and pulses is a dict of phase name to the
# times of its leading edges. Each pulse counts in the period where it starts, because the
# rank-2 pulse ends after the next period has begun.
proc phases::period_faults {rank1 rank2 pulses start period count} {
    set both [overlaps $rank1 $rank2]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$start + $k * $period}]
        set high [expr {$low + $period}]
        set reasons {}
        foreach span $both {
            lassign $span on off
            if {min($off, $high) > max($on, $low)} {
                lappend reasons [format "both switches on from %.4f to %.4f ns" [expr {$on * 1e9}] [expr {$off * 1e9}]]
            }
        }
        foreach name {rank-1 rank-2} spans [list $rank1 $rank2] {
            set ons [llength [within [lmap span $spans {lindex $span 0}] $low $high]]
            if {$ons != 1} {
                lappend reasons "the $name switch turns on $ons times"
            }
        }
        dict for {name leading} $pulses {
            set starts [llength [within $leading $low $high]]
            if {$starts != 1} {
                lappend reasons "$name starts $starts pulses"
            }
        }
        lappend result $reasons
    }
    return $result
}

# Gap from a falling edge of one phase to a rising edge of the other in each of count periods
# from start, for the periods in which each edge occurs exactly once. Negative when the
# second phase rises first.
proc phases::gaps {falling rising start period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$start + $k * $period}]
        set high [expr {$low + $period}]
        set fall [within [edges $falling -1] $low $high]
        set rise [within [edges $rising 1] $low $high]
        if {[llength $fall] == 1 && [llength $rise] == 1} {
            lappend result [expr {$rise - $fall}]
        }
    }
    return $result
}

# Widths of the on-intervals that start within count periods from start and end in the record.
proc phases::widths {spans start period count} {
    set end [expr {$start + $count * $period}]
    lmap span $spans {
        lassign $span on off
        if {$on < $start || $on >= $end || $off == Inf} continue
        expr {$off - $on}
    }
}

# Greatest value of any of the columns at the points from start to end.
proc phases::greatest {times columns start end} {
    set most -Inf
    foreach column $columns {
        foreach t $times v $column {
            if {$t >= $start && $t <= $end && $v > $most} {
                set most $v
            }
        }
    }
    if {$most == -Inf} {
        error "no point between $start and $end"
    }
    return $most
}

# FIGURES

# Figures of a clk run. Returns a dict of order_errors, gap_p1_p2_ns, gap_p2_p1_ns,
# rank2_window_ns, above_vdd_mv and below_vss_mv, with faults (the reasons of each faulty
# period) and the mean thresholds. A figure that no period gives is left out.
proc phases::figures {data_path parameter_path} {
    variable columns
    set run [signal::read_parameters $parameter_path {fclk tstart nwin supply}]
    dict with run {}
    set table [signal::read_table $data_path [expr {[llength $columns] + 1}]]
    set times [lindex $table 0]
    signal::check_times $times
    set data [dict create]
    foreach name $columns column [lrange $table 1 end] {
        dict set data $name $column
    }
    set period [expr {1.0 / $fclk}]
    set count [expr {int(round($nwin))}]
    set tend [expr {$tstart + $count * $period}]
    if {$count < 1 || $supply <= 0} {
        error "$parameter_path: nwin $nwin and supply $supply must be positive"
    }
    if {[lindex $times 0] >= $tstart || [lindex $times end] <= $tend} {
        error "the record does not cover the window $tstart to $tend"
    }

    # ORDER
    set half [expr {$supply / 2.0}]
    set phases [dict create]
    set pulses [dict create]
    foreach name {p1 p1b p2 p2b} leading {1 -1 1 -1} {
        dict set phases $name [crossings $times [dict get $data $name] $half]
        dict set pulses $name [edges [dict get $phases $name] $leading]
    }
    set rank1 [intervals $times [rank1_drive $data] 0.0]
    set rank2 [intervals $times [rank2_drive $data] 0.0]
    set faults {}
    set k 0
    foreach reasons [period_faults $rank1 $rank2 $pulses $tstart $period $count] {
        if {[llength $reasons]} {
            lappend faults "period $k: [join $reasons {, }]"
        }
        incr k
    }
    set figures [dict create order_errors [llength $faults] faults $faults]

    # TIMING
    set p1 [dict get $phases p1]
    set p2 [dict get $phases p2]
    foreach figure {gap_p1_p2_ns gap_p2_p1_ns rank2_window_ns} values [list \
        [gaps $p1 $p2 $tstart $period $count] \
        [gaps $p2 $p1 $tstart $period $count] \
        [widths $rank2 $tstart $period $count]] {
        if {[llength $values]} {
            dict set figures $figure [expr {[tcl::mathfunc::min {*}$values] * 1e9}]
        }
    }

    # RAIL EXCURSIONS
    set four [lmap name {p1 p1b p2 p2b} {dict get $data $name}]
    set negated [lmap column $four {lmap v $column {expr {-$v}}}]
    dict set figures above_vdd_mv [expr {([greatest $times $four $tstart $tend] - $supply) * 1e3}]
    dict set figures below_vss_mv [expr {[greatest $times $negated $tstart $tend] * 1e3}]

    # THRESHOLDS
    foreach name {vth_rank1 vth_rank2} {
        set values [dict get $data $name]
        dict set figures $name [expr {abs([tcl::mathop::+ {*}$values] / [llength $values])}]
    }
    return $figures
}

package provide phases 1.0
