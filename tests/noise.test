package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib folding.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_table {path columns} {
    set channel [open $path w]
    foreach f [lindex $columns 0] a [lindex $columns 1] b [lindex $columns 2] {
        puts $channel [format "%.12e %.12e %.12e" $f $a $b]
    }
    close $channel
}

proc write_curve {path frequencies values} {
    set channel [open $path w]
    foreach f $frequencies v $values {
        puts $channel [format "%.12e %.12e" $f $v]
    }
    close $channel
}

# A run folder as the noise deck leaves it: a flat buffer density behind a one-pole track
# response, rank 2 and the VGA silent unless asked, unit gains.
proc noise_case {folder args} {
    set options [dict merge {density 4e-18 pole 4.5e9 fmax 60e9 c1 0.75e-12 c2 1e-12 kelvin 378.15
        g1 1.0 rank2 0.0 vga 0.0 servo 0.0 valid 1 shift 0.0} $args]
    dict with options {}
    file mkdir $folder
    set fif 15.42e6
    set fclk 60e6
    set count [expr {int(floor(($fmax - $fif) / $fclk)) + 1}]
    foreach sweep {1 2} start [list $fif [expr {$fclk - $fif}]] {
        set frequencies {}
        for {set k 0} {$k < $count} {incr k} {
            lappend frequencies [expr {$start + $k * $fclk}]
        }
        set response [lmap f $frequencies {expr {1.0 / (1.0 + ($f / $pole) ** 2)}}]
        write_table [file join $folder noise_track$sweep.dat] [list $frequencies $response [lmap r $response {expr {0.64 * $r}}]]
        write_curve [file join $folder noise_buffer$sweep.dat] [lmap f $frequencies {expr {$f + $shift}}] \
            [lmap f $frequencies {expr {sqrt($density)}}]
    }
    set frequencies {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend frequencies [expr {1e6 * 10 ** ($k / 20.0)}]
    }
    write_curve [file join $folder noise_follow.dat] $frequencies [lmap f $frequencies {expr {1.0}}]
    write_curve [file join $folder noise_c1.dat] $frequencies [lmap f $frequencies {expr {1e-9}}]
    write_curve [file join $folder noise_c2.dat] $frequencies [lmap f $frequencies {expr {sqrt(1e-18 + $rank2 / (1.0 + ($f / 1e9) ** 2))}}]
    set channel [open [file join $folder noise.par] w]
    puts $channel "kelvin $kelvin g1 $g1 g2 1.0 gvga 10.0 fif $fif fclk $fclk vga_total [expr {10.0 * sqrt(1e-18 + $vga)}] vga_input 1e-9 servo_total [expr {10.0 * sqrt($servo)}] c1 $c1 c2 $c2 valid $valid"
    close $channel
}

set boltzmann 1.380649e-23
set scratch [makeDirectory noise_scratch]
set pi [expr {acos(-1.0)}]

test folded-1 {a one-pole buffer density folds as the closed form} -setup {
    noise_case [file join $scratch pole] c1 1.0 c2 1.0
} -body {
    set figures [folding::figures [file join $scratch pole]]
    set expected [folding::one_pole_folded 4e-18 4.5e9 15.42e6 60e6]
    list [near [expr {([dict get $figures track_nv] * 1e-9) ** 2 / $expected}] 1.0 0.01] \
        [near [dict get $figures track_pole_ghz] 4.5 0.05]
} -result {1 1}

test folded-2 {twice the track pole gives twice the folded density} -setup {
    noise_case [file join $scratch wide] c1 1.0 c2 1.0 pole 7.0e9
    noise_case [file join $scratch narrow] c1 1.0 c2 1.0 pole 3.5e9
} -body {
    set wide [dict get [folding::figures [file join $scratch wide]] track_nv]
    set narrow [dict get [folding::figures [file join $scratch narrow]] track_nv]
    near [expr {($wide / $narrow) ** 2}] 2.0 0.03
} -result 1

test ktc-1 {rank-1 kT/C after sampling is 4kT/(C fs), referred through the track gain} -setup {
    noise_case [file join $scratch ktc] g1 0.5
} -body {
    set figures [folding::figures [file join $scratch ktc]]
    set expected [expr {sqrt(4 * $boltzmann * 378.15 / (0.75e-12 * 60e6)) / 0.5 * 1e9}]
    near [dict get $figures ktc1_nv] $expected 0.01
} -result 1

test rank2-1 {rank-2 noise adds its sampled own noise to kT/C2} -setup {
    noise_case [file join $scratch rank2] rank2 1e-17
} -body {
    set figures [folding::figures [file join $scratch rank2]]
    set own [expr {1e-17 * 1e9 * ($pi / 2 - atan(1e6 / 1e9))}]
    set expected [expr {sqrt(2 * $own / 60e6 + 4 * $boltzmann * 378.15 / (1e-12 * 60e6)) * 1e9}]
    near [dict get $figures rank2_nv] $expected [expr {0.02 * $expected}]
} -result 1

test vga-1 {VGA noise is referred to its input through the hold's sinc} -setup {
    noise_case [file join $scratch vga] vga 2.5e-17
} -body {
    set x [expr {acos(-1.0) * 15.42e6 / 60e6}]
    near [dict get [folding::figures [file join $scratch vga]] vga_nv] [expr {5.0 * $x / sin($x)}] 0.001
} -result 1

test servo-1 {the servo's share is referred as the VGA's is and leaves the VGA's figure whole} -setup {
    noise_case [file join $scratch servo] vga 2.5e-17 servo 1e-18
    noise_case [file join $scratch servo4] vga 2.5e-17 servo 4e-18
} -body {
    set x [expr {acos(-1.0) * 15.42e6 / 60e6}]
    set first [folding::figures [file join $scratch servo]]
    set second [folding::figures [file join $scratch servo4]]
    list [near [dict get $first servo_nv] [expr {1.0 * $x / sin($x)}] 0.001] \
        [near [dict get $second servo_nv] [expr {2.0 * $x / sin($x)}] 0.001] \
        [near [dict get $second vga_nv] [dict get $first vga_nv] 1e-9]
} -result {1 1 1}

test servo-2 {a servo share above the VGA's whole noise fails} -setup {
    noise_case [file join $scratch servo_high] vga 1e-18 servo 4e-18
} -body {
    folding::figures [file join $scratch servo_high]
} -returnCodes error -match glob -result {*exceeds the VGA's own}

test total-1 {the total is the root sum of squares of the parts} -setup {
    noise_case [file join $scratch total] rank2 1e-17 vga 2.5e-17
} -body {
    set figures [folding::figures [file join $scratch total]]
    set sum 0.0
    foreach name {track_nv ktc1_nv rank2_nv vga_nv} {
        set sum [expr {$sum + [dict get $figures $name] ** 2}]
    }
    near [dict get $figures input_nv] [expr {sqrt($sum)}] 1e-6
} -result 1

test fail-1 {an unfinished run fails} -setup {
    noise_case [file join $scratch unfinished] valid 0
} -body {
    folding::figures [file join $scratch unfinished]
} -returnCodes error -result {the noise run did not finish}

test fail-2 {noise and response on different grids fail} -setup {
    noise_case [file join $scratch grids] shift 1e6
} -body {
    folding::figures [file join $scratch grids]
} -returnCodes error -match glob -result {*the sweeps part at*}

test fail-3 {a sweep that stops under eight track poles fails} -setup {
    noise_case [file join $scratch short] pole 9e9
} -body {
    folding::figures [file join $scratch short]
} -returnCodes error -match glob -result {*under eight times the track pole}

test fail-4 {a missing file fails} -setup {
    noise_case [file join $scratch missing]
    file delete [file join $scratch missing noise_c2.dat]
} -body {
    folding::figures [file join $scratch missing]
} -returnCodes error -match glob -result {no data file*}

cleanupTests
