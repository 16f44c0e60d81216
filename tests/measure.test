package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib conversion.tcl]
source [file join $here synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [makeDirectory measure_scratch]

# LINEAR ALGEBRA AND SAMPLING

test solve-1 {a known 3x3 system} -body {
    lassign [signal::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}] x y z
    list [near $x 2 1e-12] [near $y 3 1e-12] [near $z -1 1e-12]
} -result {1 1 1}

test solve-2 {a singular system fails} -body {
    signal::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular system*}

test solve-3 {a system singular to rounding fails} -body {
    signal::solve {{1 2} {2 4.000000000000001}} {1 2}
} -returnCodes error -match glob -result {singular system*}

test value-at-1 {linear interpolation between points} -body {
    signal::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-at-2 {a time outside the record fails} -body {
    signal::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the record*}

test resample-1 {a ramp resampled on a finer grid} -body {
    signal::resample {0 1 2} {0 1 2} 0.25 0.5 4
} -result {0.25 0.75 1.25 1.75}

# TONE FITTING

test fit-1 {amplitude and offset of one carrier tone} -body {
    set times {}
    for {set k 0} {$k < 4000} {incr k} { lappend times [expr {$k * 20e-12}] }
    set values [synthetic::tone 0.005 1575.42e6 0.3 0.8 $times]
    set fit [signal::fit_tones $times $values {1575.42e6}]
    list [near [lindex [dict get $fit amplitudes] 0] 0.005 1e-7] [near [dict get $fit dc] 0.8 1e-7]
} -result {1 1}

test fit-2 {two tones of unequal size are told apart, in both orders} -body {
    set times {}
    for {set k 0} {$k < 2000} {incr k} { lappend times [expr {$k * 0.25e-9}] }
    set a [synthetic::tone 1.0 15.42e6 0 0 $times]
    set b [synthetic::tone 0.2 44.58e6 1 0 $times]
    set first [signal::fit_tones $times [signal::difference $a [lmap v $b {expr {-$v}}]] {15.42e6 44.58e6}]
    set second [signal::fit_tones $times [signal::difference $b [lmap v $a {expr {-$v}}]] {44.58e6 15.42e6}]
    list [near [lindex [dict get $first amplitudes] 0] 1.0 1e-9] [near [lindex [dict get $first amplitudes] 1] 0.2 1e-9] \
        [near [lindex [dict get $second amplitudes] 0] 0.2 1e-9] [near [lindex [dict get $second amplitudes] 1] 1.0 1e-9]
} -result {1 1 1 1}

test alias-1 {the L1 carrier lands on 15.42 MHz} -body {
    near [conversion::alias 1575.42e6 60e6] 15.42e6 1
} -result 1

test alias-2 {the coherent test tone lands on bin 33 of 128} -body {
    expr {[conversion::alias 1575.46875e6 60e6] / 60e6 * 128}
} -result 33.0

# FREQUENCY

foreach {name carrier} {l1 1575.42e6 low 1575.32e6 high 1575.52e6 half 1567.71e6} {
    set expected [conversion::alias $carrier 60e6]
    test frequency-$name "held IF frequency from the continuous waveform, carrier $carrier" -body {
        lassign [synthetic::held 0.1 $carrier 60e6 0 1e-9 2.6e-9 0 300e-9 0.25e-9] times values
        set window [lsearch -bisect -real $times 30e-9]
        set measured [signal::held_frequency [lrange $times $window end] [lrange $values $window end] 60e6 1e6 29e6 4]
        near $measured $expected 2e3
    } -result 1
}

# SPECTRA

proc bins {count signal_bin signal spurs {offset 0.0} {phase 0.7}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$offset + $signal * cos(2 * $pi * $signal_bin * $n / $count)}]
        foreach {bin size} $spurs {
            set value [expr {$value + $size * cos(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

test sfdr-1 {the larger of two spurs sets SFDR, larger one above the signal} -body {
    set samples [bins 128 33 1.0 [list 5 [expr {10 ** (-50 / 20.0)}] 40 [expr {10 ** (-45 / 20.0)}]]]
    near [signal::sfdr_db $samples 33] 45.0 1e-6
} -result 1

test sfdr-2 {the larger of two spurs sets SFDR, larger one below the signal} -body {
    set samples [bins 128 33 1.0 [list 5 [expr {10 ** (-45 / 20.0)}] 40 [expr {10 ** (-50 / 20.0)}]]]
    near [signal::sfdr_db $samples 33] 45.0 1e-6
} -result 1

test sfdr-3 {an offset is not a spur} -body {
    set samples [bins 128 33 1.0 [list 63 [expr {10 ** (-60 / 20.0)}]] 0.5]
    near [signal::sfdr_db $samples 33] 60.0 1e-6
} -result 1

test sfdr-4 {a spur at the Nyquist bin counts as a tone of its size} -body {
    set samples [bins 128 33 1.0 [list 64 [expr {10 ** (-60 / 20.0)}]] 0.0 0.0]
    near [signal::sfdr_db $samples 33] 60.0 1e-6
} -result 1

test sfdr-6 {the wrong signal bin gives a negative SFDR} -body {
    set samples [bins 128 33 1.0 [list 5 0.01]]
    expr {[signal::sfdr_db $samples 5] < -39}
} -result 1

test sfdr-5 {a signal bin outside the spectrum fails} -body {
    signal::sfdr_db [bins 128 33 1.0 {5 0.01}] 70
} -returnCodes error -match glob -result {signal bin 70*}

# READING

test read-1 {a missing data file fails} -body {
    signal::read_table [file join $scratch none.dat] 5
} -returnCodes error -match glob -result {no data file*}

test read-2 {a garbled line fails} -body {
    signal::read_table [file join $here cases garbled.dat] 5
} -returnCodes error -match glob -result {*is not a number}

test read-3 {a line with a column missing fails} -body {
    signal::read_table [file join $here cases short_row.dat] 5
} -returnCodes error -match glob -result {*expected 5 numbers, found 4}

test read-4 {nan from a failed run fails} -body {
    signal::read_table [file join $here cases nan.dat] 5
} -returnCodes error -match glob -result {*is not a number}

test read-5 {an empty file fails} -body {
    signal::read_table [file join $here cases empty.dat] 5
} -returnCodes error -match glob -result {*too few to measure}

test log-1 {a log with a transient fallback operating point fails} -body {
    signal::check_log [file join $here cases fallback.log]
} -returnCodes error -match glob -result {*fell back to a transient one*}

test log-2 {a clean log passes} -body {
    signal::check_log [file join $here cases clean.log]
} -result {}

test log-3 {a missing log fails} -body {
    signal::check_log [file join $scratch none.log]
} -returnCodes error -match glob -result {no simulation log*}

test parameters-1 {a parameter file without a needed name fails} -body {
    signal::read_parameters [file join $here cases no_fclk.par] {fclk fin}
} -returnCodes error -match glob -result {*names no fclk}

test parameters-2 {a parameter that is not a number fails} -body {
    signal::read_parameters [file join $here cases garbled.par] {fclk fin}
} -returnCodes error -match glob -result {*fin is not a number}

test parameters-3 {a parameter file that names one parameter twice fails} -body {
    signal::read_parameters [file join $here cases twice.par] {fclk fin}
} -returnCodes error -match glob -result {*names fclk twice}

# WHOLE L1 MEASUREMENT

# Input 10 mV peak at rfp - rfn, sampled on the clock's falling edge, held with gain 20 and a
# 2.6 ns pole. The reads see 20 (26.02 dB); the continuous IF loses the hold's sinc and the pole.
proc l1_case {path gain {swap 0} {start 0.0}} {
    set fclk 60e6
    set fin 1575.42e6
    set tck 1e-9
    set step 20e-12
    set stop [expr {$tck + 22 / $fclk + 0.2e-9}]
    set offset [expr {$tck + 0.5 / $fclk}]
    lassign [synthetic::held [expr {0.01 * $gain}] $fin $fclk $offset 1e-9 2.6e-9 0 $stop $step] times output
    set rfp [synthetic::tone 0.005 $fin 0 0.8 $times]
    set rfn [synthetic::tone -0.005 $fin 0 0.8 $times]
    set ifp [lmap v $output {expr {0.45 + $v / 2}}]
    set ifn [lmap v $output {expr {0.45 - $v / 2}}]
    lset ifp 0 [expr {[lindex $ifp 0] + $start / 2}]
    lset ifn 0 [expr {[lindex $ifn 0] - $start / 2}]
    if {$swap} {
        lassign [list $ifn $ifp] ifp ifn
    }
    synthetic::write $path.dat [list $times $rfp $rfn $ifp $ifn]
    set channel [open $path.par w]
    puts $channel "fclk $fclk fin $fin tck $tck tstart [expr {$tck + 6 / $fclk}] nwin 16"
    close $channel
}

set expected_read [expr {20 * log10(20.0)}]
set pi [expr {acos(-1.0)}]
set x [expr {15.42e6 / 60e6}]
set expected_held [expr {$expected_read + 20 * log10(sin($pi * $x) / ($pi * $x)) - 10 * log10(1 + (2 * $pi * 15.42e6 * 2.6e-9) ** 2)}]

test l1-1 {gain from the continuous IF, the reads, and the IF frequency} -setup {
    l1_case [file join $scratch case] 20
} -body {
    set figures [conversion::figures [file join $scratch case.dat] [file join $scratch case.par]]
    list [near [dict get $figures gain_db] $expected_held 0.05] \
        [near [dict get $figures output_offset_mv] 0.0 0.05] \
        [near [dict get $figures gain_read_db] $expected_read 0.05] \
        [near [dict get $figures if_mhz] 15.42 0.002] \
        [near [dict get $figures input_mv] 10.0 0.01]
} -result {1 1 1 1 1}

test l1-2 {half the gain reads 6 dB lower} -setup {
    l1_case [file join $scratch half] 10
} -body {
    set figures [conversion::figures [file join $scratch half.dat] [file join $scratch half.par]]
    near [dict get $figures gain_db] [expr {$expected_held - 6.0206}] 0.05
} -result 1

test l1-3 {swapped outputs give the same gain} -setup {
    l1_case [file join $scratch swapped] 20 1
} -body {
    set figures [conversion::figures [file join $scratch swapped.dat] [file join $scratch swapped.par]]
    near [dict get $figures gain_db] $expected_held 0.05
} -result 1

test l1-5 {the output at the first point is the operating point's, with its sign} -setup {
    l1_case [file join $scratch start] 20 0 0.007
    l1_case [file join $scratch start_swapped] 20 1 0.007
} -body {
    set first [conversion::figures [file join $scratch start.dat] [file join $scratch start.par]]
    set second [conversion::figures [file join $scratch start_swapped.dat] [file join $scratch start_swapped.par]]
    list [near [dict get $first output_start_mv] 7.0 1e-6] [near [dict get $second output_start_mv] -7.0 1e-6] \
        [near [dict get $first gain_db] $expected_held 0.05]
} -result {1 1 1}

test l1-4 {a record that stops before the window ends fails} -setup {
    l1_case [file join $scratch cut] 20
    set channel [open [file join $scratch cut.par] w]
    puts $channel "fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1e-7 nwin 40"
    close $channel
} -body {
    conversion::figures [file join $scratch cut.dat] [file join $scratch cut.par]
} -returnCodes error -match glob -result {*does not cover the window*}

# SFDR FROM THE HELD OUTPUT

# A cubic term of 0.01268 puts the third harmonic 50 dB under the tone; it folds to bin 29.
proc sfdr_case {path cubic {samples 128}} {
    set fclk 60e6
    set fin 1575.46875e6
    set tck 1e-9
    set stop [expr {$tck + 134 / $fclk + 0.2e-9}]
    lassign [synthetic::held 0.1 $fin $fclk [expr {$tck + 0.5 / $fclk}] 1e-9 2.6e-9 0 $stop 0.1e-9 $cubic] times output
    set ifp [lmap v $output {expr {0.45 + $v / 2}}]
    set ifn [lmap v $output {expr {0.45 - $v / 2}}]
    synthetic::write $path.dat [list $times $ifp $ifn]
    set channel [open $path.par w]
    puts $channel "fclk $fclk fin $fin tck $tck tstart [expr {$tck + 6 / $fclk}] nsamples $samples"
    close $channel
}

test sfdr-held-1 {third harmonic 50 dB down gives 50 dB} -setup {
    sfdr_case [file join $scratch cubic] 0.01268
} -body {
    set figures [conversion::sfdr [file join $scratch cubic.dat] [file join $scratch cubic.par]]
    list [near [dict get $figures sfdr_db] 50.0 0.1] [near [dict get $figures output_mv] [expr {100 * (1 + 0.75 * 0.01268)}] 0.5]
} -result {1 1}

test sfdr-held-2 {a record that is not coherent is refused} -setup {
    sfdr_case [file join $scratch incoherent] 0.01268 100
} -body {
    conversion::sfdr [file join $scratch incoherent.dat] [file join $scratch incoherent.par]
} -returnCodes error -match glob -result {the tone is not coherent*}

# GATE STRESS

# Three nodes over a window from 1 to 3 ns: a gate overshooting to 1.4 V at 2 ns, a source at
# 0.3 V and a drain that falls to -0.2 V before the window opens.
proc stress_case {path {rows {}}} {
    set times {0 0.5e-9 1e-9 2e-9 3e-9 3.2e-9}
    set gate {0.0 1.0 1.2 1.4 1.2 1.2}
    set source {0.3 0.3 0.3 0.3 0.3 0.3}
    set drain {-0.2 0.1 0.1 0.1 0.3 0.3}
    synthetic::write $path.dat [list $times $gate $source $drain]
    set channel [open $path.par w]
    puts $channel "fclk 1e9 tstart 1e-9 nwin 2"
    close $channel
}

test stress-1 {gate-source and gate-drain peaks inside the window} -setup {
    stress_case [file join $scratch stress]
} -body {
    set stress [conversion::gate_stress [file join $scratch stress.dat] [file join $scratch stress.par] \
        {g s d} {one {g d s}}]
    list [near [dict get $stress gate_source_v] 1.1 1e-9] [near [dict get $stress gate_drain_v] 1.3 1e-9]
} -result {1 1}

test stress-2 {the worst device is taken whichever comes first} -setup {
    stress_case [file join $scratch stress]
} -body {
    set path [file join $scratch stress]
    set first [conversion::gate_stress $path.dat $path.par {g s d} {mild {s d g} harsh {g d s}}]
    set second [conversion::gate_stress $path.dat $path.par {g s d} {harsh {g d s} mild {s d g}}]
    list [dict get $first gate_drain_v_device] [dict get $second gate_drain_v_device] \
        [near [dict get $first gate_drain_v] [dict get $second gate_drain_v] 0]
} -result {harsh harsh 1}

test stress-3 {vss is ground} -setup {
    stress_case [file join $scratch stress]
} -body {
    set stress [conversion::gate_stress [file join $scratch stress.dat] [file join $scratch stress.par] \
        {g s d} {one {g vss s}}]
    near [dict get $stress gate_drain_v] 1.4 1e-9
} -result 1

test stress-4 {a node missing from the data fails} -setup {
    stress_case [file join $scratch stress]
} -body {
    conversion::gate_stress [file join $scratch stress.dat] [file join $scratch stress.par] {g s d} {one {g c1p s}}
} -returnCodes error -match glob -result {device one: no node c1p*}

test stress-5 {a garbled data file fails} -body {
    conversion::gate_stress [file join $here cases garbled.dat] [file join $scratch stress.par] {g s d x} {one {g d s}}
} -returnCodes error -match glob -result {*'0.8q' is not a number}

cleanupTests
