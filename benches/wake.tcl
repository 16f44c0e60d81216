source [file join [file dirname [info script]] lib signal.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
lassign [signal::read_table [file join $folder wake.dat] 6] times source tp tn ifp ifn
set parameters [signal::read_parameters [file join $folder wake.par] {fclk en_at}]
set period [expr {1.0 / [dict get $parameters fclk]}]
set en_at [dict get $parameters en_at]

# PERIOD MEANS
# The record is uniform at 200 points a period, so each mean is over whole periods from t = 0.
set step [expr {[lindex $times 1] - [lindex $times 0]}]
set points [expr {round($period / $step)}]
if {abs($points * $step - $period) > 1e-3 * $period} {
    error "record step [format %.4g $step] s does not divide the clock period"
}
proc period_means {values points} {
    set means {}
    set count [expr {[llength $values] / $points}]
    for {set k 0} {$k < $count} {incr k} {
        set sum 0.0
        foreach value [lrange $values [expr {$k * $points}] [expr {($k + 1) * $points - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend means [expr {$sum / $points}]
    }
    return $means
}
set signals [dict create bias $source]
dict set signals rank2 [lmap p $tp n $tn {expr {($p + $n) / 2}}]
dict set signals vga_cm [lmap p $ifp n $ifn {expr {($p + $n) / 2}}]
dict set signals offset [lmap p $ifp n $ifn {expr {$p - $n}}]
set means [dict map {name values} $signals {period_means $values $points}]
set count [llength [dict get $means bias]]

# SETTLED VALUES
# The settled value is the mean of the last 200 ns (12 periods). The drift is the change of the
# period mean over those 200 ns, which must stay well inside each band for the settled value
# to stand for the level that the run would reach later.
set last [expr {round(200e-9 / $period)}]
if {$count < 2 * $last} {
    error "the record holds $count periods, too few for a settled value over the last $last"
}
set settled [dict map {name values} $means {
    expr {[tcl::mathop::+ {*}[lrange $values end-[expr {$last - 1}] end]] / $last}
}]
set drift [dict map {name values} $means {
    expr {[lindex $values end] - [lindex $values end-$last]}
}]

# WAKE-UP
# Time from en rising to the end of the last period whose mean lies outside the band, or none
# when the last period itself is outside.
proc wake_time {means settled band period en_at} {
    set first [expr {int(floor($en_at / $period))}]
    set outside $first
    for {set k $first} {$k < [llength $means]} {incr k} {
        if {abs([lindex $means $k] - $settled) > $band} {
            set outside [expr {$k + 1}]
        }
    }
    if {$outside == [llength $means]} {
        return {}
    }
    return [expr {($outside * $period - $en_at) * 1e6}]
}
set bias_settled [dict get $settled bias]
set bands [dict create bias [expr {0.01 * abs($bias_settled)}] rank2 5e-3 vga_cm 5e-3]
set figures [dict create]
set missing {}
# A level that still drifts by more than half its band over the last 200 ns has no settled
# value to be timed against, so it gets no figure either.
dict for {name band} $bands {
    set time [wake_time [dict get $means $name] [dict get $settled $name] $band $period $en_at]
    if {$time eq {} || abs([dict get $drift $name]) > 0.5 * $band} {
        lappend missing ${name}_wake_us
    } else {
        dict set figures ${name}_wake_us $time
    }
}
dict set figures bias_drift_pct [expr {100 * [dict get $drift bias] / $bias_settled}]
dict set figures rank2_drift_mv [expr {1e3 * [dict get $drift rank2]}]
dict set figures vga_cm_drift_mv [expr {1e3 * [dict get $drift vga_cm]}]
dict set figures offset_drift_mv [expr {1e3 * [dict get $drift offset]}]
dict set figures bias_settled_mv [expr {1e3 * $bias_settled}]
dict set figures rank2_settled_v [dict get $settled rank2]
dict set figures vga_cm_settled_v [dict get $settled vga_cm]
dict set figures offset_end_mv [expr {1e3 * [lindex [dict get $means offset] end]}]
signal::report $figures [dict keys $figures]
puts [format "settled values over the last %d periods, wake-up from en at %.0f ns, record of %.2f us" \
    $last [expr {$en_at * 1e9}] [expr {[lindex $times end] * 1e6}]]
# A wake-up still outside its band has no figure, so its row reads as not measured and fails,
# while the others stand.
if {[llength $missing]} {
    puts "still outside the band in the last period, or drifting by over half of it, no figure: [join $missing {, }]"
}
