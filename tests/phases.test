package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib phases.tcl]
source [file join $here synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [makeDirectory phases_scratch]
set post [file join $here .. benches clk.tcl]

# SYNTHETIC RUNS

# Breakpoints of a phase between 0 and high that switches at each of the given half-swing
# times, alternately up and down from the level before the first edge, with linear ramps.
# Edges whose ramp would pass stop are left out.
proc wave {edges high ramp start stop {initial 0.0}} {
    set times [list $start]
    set values [list $initial]
    set level $initial
    foreach t $edges {
        if {$t + $ramp / 2.0 >= $stop} break
        set next [expr {$level > 0 ? 0.0 : $high}]
        lappend times [expr {$t - $ramp / 2.0}] [expr {$t + $ramp / 2.0}]
        lappend values $level $next
        set level $next
    }
    lappend times $stop
    lappend values $level
    return [list $times $values]
}

# A run folder as benches/clk.sp leaves it, with a clean log. In every period p2 falls 0.3 ns
# and p1 rises 1.0 ns after the period starts, and p1 falls 0.3 ns and p2 rises 1.0 ns after
# its middle. The bootstrapped gates follow p1 from a 0.3 V input, the rank-2 sources sit at
# 0.8 V and both thresholds are 0.45 V. Options, each a dict keyed by period:
#   gap    p2 rises this long after p1 falls
#   drop   p1 has no pulse
#   skip   p2 has no pulse (it starts in this period and would end in the next)
#   spike  {phase excess} sets one point of a phase past its rail, at the end of p1's rise,
#          p1's fall or p2's rise, whichever first finds the phase at that rail
proc clk_run {folder args} {
    set options [dict merge {supply 1.32 fclk 60e6 nsettle 2 nwin 16 ramp 100e-12
        gap {} drop {} skip {} spike {} cover 1e-9} $args]
    dict with options {}
    set period [expr {1.0 / $fclk}]
    set tstart [expr {1e-9 + $nsettle * $period}]
    set stop [expr {$tstart + $nwin * $period + $cover}]
    set p1_edges {}
    set p2_edges {}
    set marks {}
    for {set k -$nsettle} {$k <= $nwin} {incr k} {
        set base [expr {$tstart + $k * $period}]
        set fall [expr {$base + $period / 2.0 + 0.3e-9}]
        set rise [expr {$fall + ([dict exists $gap $k] ? [dict get $gap $k] : 0.7e-9)}]
        if {![dict exists $skip [expr {$k - 1}]]} {
            lappend p2_edges [expr {$base + 0.3e-9}]
        }
        if {![dict exists $skip $k]} {
            lappend p2_edges $rise
        }
        if {![dict exists $drop $k]} {
            lappend p1_edges [expr {$base + 1.0e-9}] $fall
        }
        dict set marks $k [lmap t [list [expr {$base + 1.0e-9}] $fall $rise] {expr {$t + $ramp / 2.0}}]
    }
    set p1 [wave $p1_edges $supply $ramp 0.0 $stop]
    set p2 [wave $p2_edges $supply $ramp 0.0 $stop $supply]
    set times [lsort -real -unique [concat [lindex $p1 0] [lindex $p2 0]]]
    set p1 [lmap t $times {signal::value_at {*}$p1 $t}]
    set p2 [lmap t $times {signal::value_at {*}$p2 $t}]
    set p1b [lmap v $p1 {expr {$supply - $v}}]
    set p2b [lmap v $p2 {expr {$supply - $v}}]
    dict for {k change} $spike {
        lassign $change name excess
        set rail [expr {$excess > 0 ? $supply : 0.0}]
        set points [lmap t [dict get $marks $k] {lsearch -exact -real -sorted $times $t}]
        set points [lmap index $points {expr {[lindex [set $name] $index] == $rail ? $index : [continue]}}]
        if {![llength $points]} {
            error "$name is not at its rail at any mark of period $k"
        }
        lset $name [lindex $points 0] [expr {$rail + $excess}]
    }
    set input [lmap t $times {expr {0.3}}]
    set level [lmap t $times {expr {0.8}}]
    set threshold [lmap t $times {expr {0.45}}]
    file mkdir $folder
    synthetic::write [file join $folder clk.dat] [list $times $p1 $p1b $p2 $p2b \
        $p1 $input $input $p1 $input $input $level $level $level $level $threshold $threshold]
    set channel [open [file join $folder clk.par] w]
    puts $channel "fclk = $fclk\ntstart = $tstart\nnwin = $nwin\nsupply = $supply"
    close $channel
    file copy -force [file join $::here cases clean.log] [file join $folder run.log]
    return $folder
}

proc run_figures {folder} {
    phases::figures [file join $folder clk.dat] [file join $folder clk.par]
}

# Post script on a run folder: {exit status, output}.
proc run_post {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh $::post 2>@1} output]
    list $status $output
}

# CROSSINGS

# 100 ps ramps between 0 and 1.2 V centred on 1.0 and 3.0 ns, sampled every 7 ps
proc pulse {{inverted 0}} {
    set times {}
    for {set k 0} {$k <= 600} {incr k} {
        lappend times [expr {$k * 7e-12}]
    }
    set wave [wave {1.0e-9 3.0e-9} 1.2 100e-12 0.0 4.2e-9 [expr {$inverted ? 1.2 : 0.0}]]
    list $times [lmap t $times {signal::value_at {*}$wave $t}]
}

test crossings-1 {half-swing crossings of a known pulse, time and sense} -body {
    lassign [phases::crossings {*}[pulse] 0.6] rise fall
    list [near [lindex $rise 0] 1.0e-9 1e-15] [lindex $rise 1] [near [lindex $fall 0] 3.0e-9 1e-15] [lindex $fall 1]
} -result {1 1 1 -1}

test crossings-2 {crossings at a quarter of the swing move out from the centres by a quarter ramp} -body {
    lassign [phases::crossings {*}[pulse] 0.3] rise fall
    list [near [lindex $rise 0] 0.975e-9 1e-15] [near [lindex $fall 0] 3.025e-9 1e-15]
} -result {1 1}

test crossings-3 {an inverted pulse falls first} -body {
    lmap crossing [phases::crossings {*}[pulse 1] 0.6] {lindex $crossing 1}
} -result {-1 1}

test intervals-1 {a pulse inside the record is one interval between its crossings} -body {
    lassign [phases::intervals {*}[pulse] 0.3] span
    list [llength [phases::intervals {*}[pulse] 0.3]] [near [lindex $span 0] 0.975e-9 1e-15] [near [lindex $span 1] 3.025e-9 1e-15]
} -result {1 1 1}

test intervals-2 {intervals open at either end of the record} -body {
    lassign [phases::intervals {*}[pulse 1] 0.6] first last
    list [lindex $first 0] [near [lindex $first 1] 1.0e-9 1e-15] [near [lindex $last 0] 3.0e-9 1e-15] [lindex $last 1]
} -result {-Inf 1 1 Inf}

test overlaps-1 {overlap of two interval lists, intervals that only touch left out} -body {
    phases::overlaps {{0 2} {5 7}} {{1 3} {7 9} {-Inf 0.5}}
} -result {{1 2} {0 0.5}}

# ORDER

test faults-1 {periods counted from hand-made intervals: one overlap} -body {
    set rank1 {{1 4} {11 14} {21 24} {31 34}}
    set rank2 {{-Inf 0.5} {6 10.5} {13.5 20.5} {26 30.5} {36 40.5}}
    set faults [phases::period_faults $rank1 $rank2 {} 0 10 4]
    lmap reasons $faults {llength $reasons}
} -result {0 1 0 0}

test faults-2 {a rank-2 pulse missing from one period is one fault} -body {
    set faults [phases::period_faults {{1 4} {11 14} {21 24}} {{-Inf 0.5} {6 10.5} {26 30.5}} {} 0 10 3]
    lmap reasons $faults {llength $reasons}
} -result {0 1 0}

test faults-3 {a phase with two pulses in a period is a fault} -body {
    set faults [phases::period_faults {{1 4} {11 14}} {{6 10.5} {16 20.5}} {p1 {1 11 12}} 0 10 2]
    list [lmap reasons $faults {llength $reasons}] [lindex $faults 1 0]
} -result {{0 1} {p1 starts 2 pulses}}

test order-1 {a clean run: no error, gaps of 0.7 ns, the rank-2 window from its thresholds} -body {
    set figures [run_figures [clk_run [file join $scratch clean]]]
    set window [expr {(1.0 / 60e6 / 2.0 - 0.7e-9) * 1e9 - 2 * 0.1 * (0.97 / 1.32 - 0.5)}]
    list [dict get $figures order_errors] [near [dict get $figures gap_p1_p2_ns] 0.7 1e-6] \
        [near [dict get $figures gap_p2_p1_ns] 0.7 1e-6] [near [dict get $figures rank2_window_ns] $window 1e-6]
} -result {0 1 1 1}

test order-2 {one overlapping period and one missing p1 pulse count exactly two} -body {
    set figures [run_figures [clk_run [file join $scratch faults] gap {5 -0.2e-9} drop {11 1}]]
    list [dict get $figures order_errors] [lmap fault [dict get $figures faults] {lindex $fault 1}] \
        [near [dict get $figures gap_p1_p2_ns] -0.2 1e-6] [near [dict get $figures gap_p2_p1_ns] 0.7 1e-6]
} -result {2 {5: 11:} 1 1}

test order-3 {phases that overlap by 20 ps at half supply leave the switches apart} -body {
    set figures [run_figures [clk_run [file join $scratch near] gap {7 -0.02e-9}]]
    list [dict get $figures order_errors] [near [dict get $figures gap_p1_p2_ns] -0.02 1e-6]
} -result {0 1}

test order-4 {p1 lost in every period counts every period and gives no gap} -body {
    set drop {}
    for {set k -2} {$k <= 16} {incr k} { dict set drop $k 1 }
    set figures [run_figures [clk_run [file join $scratch lost] drop $drop]]
    list [dict get $figures order_errors] [dict exists $figures gap_p1_p2_ns] [dict exists $figures gap_p2_p1_ns]
} -result {16 0 0}

test order-5 {a missing p2 pulse counts once, in the period where it would start} -body {
    set figures [run_figures [clk_run [file join $scratch skip] skip {8 1}]]
    list [dict get $figures order_errors] [lindex [dict get $figures faults] 0 1]
} -result {1 8:}

# PICKS

test least-1 {the least gap is taken when it comes first} -body {
    set figures [run_figures [clk_run [file join $scratch least_first] gap {0 0.45e-9 9 0.6e-9}]]
    near [dict get $figures gap_p1_p2_ns] 0.45 1e-6
} -result 1

test least-2 {the least gap is taken when it comes last} -body {
    set figures [run_figures [clk_run [file join $scratch least_last] gap {6 0.6e-9 15 0.45e-9}]]
    near [dict get $figures gap_p1_p2_ns] 0.45 1e-6
} -result 1

test greatest-1 {the greatest overshoot above vdd, larger one first and on p2} -body {
    set figures [run_figures [clk_run [file join $scratch above_first] spike {2 {p2 0.06} 12 {p2b 0.04}}]]
    near [dict get $figures above_vdd_mv] 60 1e-6
} -result 1

test greatest-2 {the greatest overshoot above vdd, larger one last and on p2b} -body {
    set figures [run_figures [clk_run [file join $scratch above_last] spike {2 {p2 0.04} 12 {p2b 0.06}}]]
    near [dict get $figures above_vdd_mv] 60 1e-6
} -result 1

test greatest-3 {the greatest undershoot below ground, in both orders} -body {
    set first [run_figures [clk_run [file join $scratch below_first] spike {1 {p1 -0.03} 14 {p1b -0.02}}]]
    set last [run_figures [clk_run [file join $scratch below_last] spike {1 {p1 -0.02} 14 {p1b -0.03}}]]
    list [near [dict get $first below_vss_mv] 30 1e-6] [near [dict get $last below_vss_mv] 30 1e-6]
} -result {1 1}

test greatest-4 {a spike before the window is not counted} -body {
    set figures [run_figures [clk_run [file join $scratch before] spike {-1 {p2 0.09} 4 {p2 0.02}}]]
    near [dict get $figures above_vdd_mv] 20 1e-6
} -result 1

# FILES

test files-1 {a missing data file fails} -body {
    set folder [clk_run [file join $scratch no_data]]
    file delete [file join $folder clk.dat]
    run_figures $folder
} -returnCodes error -match glob -result {no data file*}

test files-2 {a garbled number fails} -body {
    phases::figures [file join $here cases phases_garbled.dat] [file join [clk_run [file join $scratch garbled]] clk.par]
} -returnCodes error -match glob -result {*is not a number}

test files-3 {a line with a column missing fails} -body {
    phases::figures [file join $here cases phases_short_row.dat] [file join [clk_run [file join $scratch short]] clk.par]
} -returnCodes error -match glob -result {*expected 17 numbers, found 16}

test files-4 {a parameter file without the supply fails} -body {
    phases::figures [file join [clk_run [file join $scratch no_supply]] clk.dat] [file join $here cases phases_no_supply.par]
} -returnCodes error -match glob -result {*names no supply}

test files-5 {a missing parameter file fails} -body {
    set folder [clk_run [file join $scratch no_par]]
    file delete [file join $folder clk.par]
    run_figures $folder
} -returnCodes error -match glob -result {no parameter file*}

test files-6 {a record that stops inside the window fails} -body {
    run_figures [clk_run [file join $scratch cut] cover -2e-9]
} -returnCodes error -match glob -result {the record does not cover the window*}

# POST SCRIPT

test post-1 {the post script prints the figures of a clean run} -body {
    lassign [run_post [clk_run [file join $scratch post_clean]]] status output
    list $status [regexp -line {^order_errors = 0\.0000$} $output] [regexp -line {^gap_p2_p1_ns = 0\.7000$} $output] \
        [regexp -line {^above_vdd_mv = } $output]
} -result {0 1 1 1}

test post-2 {the post script reports lost phases and then fails} -body {
    set drop {}
    for {set k -2} {$k <= 16} {incr k} { dict set drop $k 1 }
    lassign [run_post [clk_run [file join $scratch post_lost] drop $drop]] status output
    list $status [regexp -line {^order_errors = 16\.0000$} $output] [regexp {no period gives gap_p1_p2_ns} $output]
} -result {1 1 1}

test post-3 {a log with a transient fallback fails} -body {
    set folder [clk_run [file join $scratch post_fallback]]
    file copy -force [file join $here cases fallback.log] [file join $folder run.log]
    lassign [run_post $folder] status output
    list $status [regexp {fell back to a transient one} $output] [regexp {order_errors} $output]
} -result {1 1 0}

cleanupTests
