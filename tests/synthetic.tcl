# Synthetic waveforms with known answers, for the measurement tests.

namespace eval synthetic {
    variable pi [expr {acos(-1.0)}]
}

# A held IF as the chain makes it: the carrier read at offset + k / rate, each read held from
# step_delay later for one period, then a one-pole filter of time constant tau. A cubic term
# distorts each read.
# Returns {times values}.
proc synthetic::held {amplitude carrier rate offset step_delay tau start stop step {cubic 0.0}} {
    variable pi
    set times {}
    set values {}
    set period [expr {1.0 / $rate}]
    set filtered 0.0
    set last $start
    for {set t $start} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        set index [expr {floor(($t - $offset - $step_delay) / $period)}]
        set instant [expr {$offset + $index * $period}]
        set x [expr {sin(2.0 * $pi * $carrier * $instant)}]
        set target [expr {$amplitude * ($x + $cubic * $x ** 3)}]
        set filtered [expr {$target + ($filtered - $target) * exp(-($t - $last) / $tau)}]
        set last $t
        lappend times $t
        lappend values $filtered
    }
    return [list $times $values]
}

# Write columns as an ngspice wrdata file with a single time column.
proc synthetic::write {path columns} {
    set channel [open $path w]
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        foreach column $columns {
            lappend line [format %.12e [lindex $column $row]]
        }
        puts $channel [join $line " "]
    }
    close $channel
}

proc synthetic::tone {amplitude frequency phase offset times} {
    variable pi
    set values {}
    foreach t $times {
        lappend values [expr {$offset + $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
    }
    return $values
}
