package require Tcl 8.6
package require math::linearalgebra

namespace eval signal {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# READING

# The whole text of a file that must exist, kind naming it in the error.
proc signal::read_text {path kind} {
    if {![file readable $path]} {
        error "no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Columns of an ngspice wrdata file. Every line must carry exactly columns numbers.
proc signal::read_table {path columns} {
    set text [read_text $path "data file"]
    set table [lrepeat $columns {}]
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        incr row
        if {[llength $line] != $columns} {
            error "$path line $row: expected $columns numbers, found [llength $line]"
        }
        set index 0
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path line $row: '$word' is not a number"
            }
            lset table $index end+1 $word
            incr index
        }
    }
    if {$row < 2} {
        error "$path holds $row rows, too few to measure"
    }
    return $table
}

# Run parameters written by the deck beside its data: names and numbers, with or without =.
proc signal::read_parameters {path names} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path r]
    set words [string map {= " "} [string trim [read $channel]]]
    close $channel
    if {[llength $words] % 2} {
        error "$path: names and values do not pair up"
    }
    set seen {}
    foreach {name value} $words {
        if {$name in $seen} {
            error "$path names $name twice"
        }
        lappend seen $name
    }
    foreach name $names {
        if {![dict exists $words $name]} {
            error "$path names no $name"
        }
        if {![string is double -strict [dict get $words $name]]} {
            error "$path: $name is not a number"
        }
    }
    return $words
}

# An ngspice log must show no operating point that converged only by the transient fallback,
# which leaves floating nodes wherever the last step put them.
proc signal::check_log {path} {
    set text [read_text $path "simulation log"]
    if {[regexp -line {^.*Transient op (started|finished|failed).*$} $text line]} {
        error "$path: an operating point fell back to a transient one ([string trim $line])"
    }
}

# Check that a time column rises strictly.
proc signal::check_times {times} {
    set last -Inf
    foreach time $times {
        if {$time <= $last} {
            error "time column does not rise at $time"
        }
        set last $time
    }
}

# SAMPLING

# Value at time t, interpolated linearly. t must lie within the record.
proc signal::value_at {times values t} {
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t lies outside the record ($first to $last)"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The record resampled on a uniform grid from start, count points apart by step.
proc signal::resample {times values start step count} {
    set result {}
    set index 0
    set size [llength $times]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$start + $n * $step}]
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "time $t lies outside the record"
        }
        while {$index < $size - 2 && [lindex $times $index+1] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Difference of two equal-length lists.
proc signal::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# LINEAR ALGEBRA

# Solve the square system matrix * x = vector with tcllib's LU decomposition with partial pivoting.
# A pivot below 1e-12 of the largest entry is taken as singular, because the solver itself stops
# only on an exact zero.
proc signal::solve {matrix vector} {
    set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
    set vector [lmap value $vector {expr {double($value)}}]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    set factors $matrix
    if {[catch {math::linearalgebra::dgetrf factors}]} {
        error "singular system: the fitted tones are not independent over this record"
    }
    for {set k 0} {$k < [llength $vector]} {incr k} {
        if {abs([lindex $factors $k $k]) <= 1e-12 * $scale} {
            error "singular system: the fitted tones are not independent over this record"
        }
    }
    return [math::linearalgebra::solvePGauss $matrix $vector]
}

# TONE FITTING

# Least-squares fit of a constant plus a sinusoid at each of the given frequencies.
# Returns a dict: dc, amplitudes (peak, one per frequency), phases (rad), rms residual.
proc signal::fit_tones {times values frequencies} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set size [expr {1 + 2 * [llength $frequencies]}]
    if {[llength $times] < $size} {
        error "record of [llength $times] points is too short for $size unknowns"
    }
    set omegas {}
    foreach frequency $frequencies {
        lappend omegas [expr {2.0 * $pi * $frequency}]
    }
    set columns [list [lrepeat [llength $times] 1.0]]
    foreach omega $omegas {
        lappend columns [lmap t $times {expr {cos($omega * $t)}}] [lmap t $times {expr {sin($omega * $t)}}]
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set first [lindex $columns $i]
        for {set j $i} {$j < $size} {incr j} {
            set sum 0.0
            foreach a $first b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lset normal $i $j $sum
            lset normal $j $i $sum
        }
        set sum 0.0
        foreach a $first v $values {
            set sum [expr {$sum + $a * $v}]
        }
        lappend right $sum
    }
    set x [solve $normal $right]
    set amplitudes {}
    set phases {}
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set a [lindex $x [expr {1 + 2 * $k}]]
        set b [lindex $x [expr {2 + 2 * $k}]]
        lappend amplitudes [expr {hypot($a, $b)}]
        lappend phases [expr {atan2(-$b, $a)}]
    }
    set square 0.0
    foreach t $times v $values {
        set model [lindex $x 0]
        foreach omega $omegas amplitude $amplitudes phase $phases {
            set model [expr {$model + $amplitude * cos($omega * $t + $phase)}]
        }
        set square [expr {$square + ($v - $model) ** 2}]
    }
    return [dict create dc [lindex $x 0] amplitudes $amplitudes phases $phases \
        residual [expr {sqrt($square / [llength $times])}]]
}

# Peak amplitude of the component at one frequency, the others named in also fitted beside it.
proc signal::tone_amplitude {times values frequency {also {}}} {
    set fit [fit_tones $times $values [list $frequency {*}$also]]
    return [lindex [dict get $fit amplitudes] 0]
}

# Frequencies that a sampled-and-held waveform carries beside its baseband tone f:
# the images k fs - f and k fs + f and the clock harmonics k fs, for k = 1 to order.
proc signal::held_tones {f rate order} {
    set tones [list $f]
    for {set k 1} {$k <= $order} {incr k} {
        lappend tones [expr {$k * $rate - $f}] [expr {$k * $rate + $f}] [expr {$k * $rate}]
    }
    return $tones
}

# FREQUENCY

# Frequency of the strongest tone between low and high in a continuous held waveform.
# A coarse scan of single-tone fits finds the best one, then a golden-section search minimises the
# residual of the full held-tone model around it. Returns the frequency in Hz.
proc signal::held_frequency {times values rate low high order {coarse_step 0}} {
    if {$high <= $low} {
        error "empty frequency range $low to $high"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$coarse_step <= 0} {
        set coarse_step [expr {0.1 / $span}]
    }
    set best_residual Inf
    set best $low
    set steps [expr {int(ceil(($high - $low) / $coarse_step))}]
    for {set n 0} {$n <= $steps} {incr n} {
        set f [expr {$low + $n * $coarse_step}]
        set residual [dict get [fit_tones $times $values [list $f]] residual]
        if {$residual < $best_residual} {
            set best_residual $residual
            set best $f
        }
    }
    set left [expr {max($low, $best - 2.0 * $coarse_step)}]
    set right [expr {min($high, $best + 2.0 * $coarse_step)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$right - $ratio * ($right - $left)}]
    set b [expr {$left + $ratio * ($right - $left)}]
    set fa [dict get [fit_tones $times $values [held_tones $a $rate $order]] residual]
    set fb [dict get [fit_tones $times $values [held_tones $b $rate $order]] residual]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        if {$right - $left < 1e-6 * $rate} break
        if {$fa < $fb} {
            set right $b
            set b $a
            set fb $fa
            set a [expr {$right - $ratio * ($right - $left)}]
            set fa [dict get [fit_tones $times $values [held_tones $a $rate $order]] residual]
        } else {
            set left $a
            set a $b
            set fa $fb
            set b [expr {$left + $ratio * ($right - $left)}]
            set fb [dict get [fit_tones $times $values [held_tones $b $rate $order]] residual]
        }
    }
    return [expr {($left + $right) / 2.0}]
}

# SPECTRA

# Power of each DFT bin 0 to N/2 of a real record (no window; the tone must be coherent).
# The Nyquist bin is scaled to count a tone's power as the other bins do.
proc signal::bin_powers {samples} {
    variable pi
    set count [llength $samples]
    if {$count < 4} {
        error "too few samples ($count) for a spectrum"
    }
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach sample $samples {
            set angle [expr {2.0 * $pi * $bin * $n / $count}]
            set re [expr {$re + $sample * cos($angle)}]
            set im [expr {$im - $sample * sin($angle)}]
            incr n
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    if {$count % 2 == 0} {
        lset powers end [expr {[lindex $powers end] / 4.0}]
    }
    return $powers
}

# Spurious-free dynamic range in dB: the signal bin over the largest other bin, DC left out.
proc signal::sfdr_db {samples signal_bin} {
    set powers [bin_powers $samples]
    if {$signal_bin < 1 || $signal_bin >= [llength $powers]} {
        error "signal bin $signal_bin lies outside 1 to [expr {[llength $powers] - 1}]"
    }
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $signal_bin} continue
        set spur [expr {max($spur, [lindex $powers $bin])}]
    }
    set carrier [lindex $powers $signal_bin]
    if {$carrier <= 0.0} {
        error "no signal in bin $signal_bin"
    }
    return [expr {10.0 * log10($carrier / $spur)}]
}

# Ratio in dB of two amplitudes.
proc signal::db {numerator denominator} {
    if {$numerator <= 0.0 || $denominator <= 0.0} {
        error "dB of a non-positive amplitude ratio $numerator / $denominator"
    }
    return [expr {20.0 * log10(double($numerator) / $denominator)}]
}

# Print figures as name = value, the form that sign-off reads.
proc signal::report {figures names} {
    foreach name $names {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

package provide signal 1.0
