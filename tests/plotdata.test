package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches design plotdata.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set scratch [makeDirectory plotdata_scratch]

# SPECTRA

test spectrum-1 {a tone and a spur 40 dB under it, at their bins and levels} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 32} {incr n} {
        lappend samples [expr {cos(2 * $pi * 3 * $n / 32.0) + 0.01 * cos(2 * $pi * 9 * $n / 32.0)}]
    }
    set lines [spectrum_table $samples 64e6 3]
    lassign [lindex $lines 2] tone_mhz tone_db
    lassign [lindex $lines 8] spur_mhz spur_db
    lassign [lindex $lines 4] - floor_db
    list [llength $lines] [near $tone_mhz 6.0 1e-6] [near $tone_db 0.0 1e-6] \
        [near $spur_mhz 18.0 1e-6] [near $spur_db -40.0 1e-3] [expr {$floor_db < -200}]
} -result {16 1 1 1 1 1}

test spectrum-2 {the level is taken against the bin named as the signal} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 32} {incr n} {
        lappend samples [expr {cos(2 * $pi * 3 * $n / 32.0) + 0.01 * cos(2 * $pi * 9 * $n / 32.0)}]
    }
    lassign [lindex [spectrum_table $samples 64e6 9] 2] - tone_db
    near $tone_db 40.0 1e-3
} -result 1

test sfdr-table-1 {a missing run folder fails} -body {
    sfdr_table [file join $scratch nothing]
} -returnCodes error -match glob -result {no parameter file*}

# FOLDED NOISE

proc noise_folder {folder g1} {
    file mkdir $folder
    write_lines [file join $folder noise.par] [list "kelvin 378.15 g1 $g1"]
    foreach sweep {1 2} start {15.42e6 44.58e6} {
        set track {}
        set buffer {}
        for {set k 0} {$k < 3} {incr k} {
            set f [expr {$start + $k * 60e6}]
            lappend track "$f 1.0 0.25"
            lappend buffer "$f 1e-9"
        }
        write_lines [file join $folder noise_track$sweep.dat] $track
        write_lines [file join $folder noise_buffer$sweep.dat] $buffer
    }
}

test noise-table-1 {each alias referred through g1, in frequency order, with the running root sum} -setup {
    noise_folder [file join $scratch noise] 0.5
} -body {
    set lines [noise_table [file join $scratch noise]]
    lassign [lindex $lines 0] f0 d0 s0
    lassign [lindex $lines 1] f1 d1 s1
    lassign [lindex $lines end] - - last
    list [llength $lines] [near $f0 0.01542 1e-6] [near $f1 0.04458 1e-6] [near $d0 2.0 1e-4] \
        [near $s1 [expr {2.0 * sqrt(2)}] 1e-4] [near $last [expr {2.0 * sqrt(6)}] 1e-4]
} -result {6 1 1 1 1 1}

test noise-table-2 {a run without g1 fails} -setup {
    noise_folder [file join $scratch nogain] 0.5
    write_lines [file join $scratch nogain noise.par] [list "kelvin 378.15"]
} -body {
    noise_table [file join $scratch nogain]
} -returnCodes error -match glob -result {*names no g1}

test noise-table-3 {a garbled density fails} -setup {
    noise_folder [file join $scratch garbled] 0.5
    write_lines [file join $scratch garbled noise_buffer2.dat] [list "44.58e6 1e-9" "104.58e6 x" "164.58e6 1e-9"]
} -body {
    noise_table [file join $scratch garbled]
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
