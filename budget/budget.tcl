package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. benches lib folding.tcl]

namespace eval budget {
    variable names {
        kelvin clock_mhz if_mhz
        tank_center_mhz tank_q tank_nv buffer_nv track_pole_ghz c1_ff c2_ff rank2_follower vga_nv servo_nv
        buffer_gain switch_gain rank2_gain vga_gain
        jitter_ps l1_mhz l2c_mhz
        buffer_mw th_mw vga_mw bias_mw clk_mw
        bench_noise_nv l1_gain_db l1_power_mw
        gain_min_db power_max_mw noise_max_nv noise_stretch_nv
    }
}

# PARAMETERS

# One figure a line: a name, its value and a comment that names the run which made it.
# Every value is a finite number, and every one but a dB figure is positive.
proc budget::read_parameters {path} {
    variable names
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set hash [string first # $line]
        set body [string trim [expr {$hash < 0 ? $line : [string range $line 0 $hash-1]}]]
        set comment [expr {$hash < 0 ? "" : [string trim [string range $line $hash+1 end]]}]
        if {$body eq ""} continue
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S+)$} $body -> name value]} {
            error "$path line $number: expected a name and one value, found '$body'"
        }
        if {$name ni $names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path line $number: $name is given twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path line $number: $name value '$value' is not a number"
        }
        if {$value <= 0 && ![string match *_db $name]} {
            error "$path line $number: $name must be positive, not $value"
        }
        if {$comment eq ""} {
            error "$path line $number: $name has no comment naming the run that made it"
        }
        dict set parameters $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path gives no $name"
        }
    }
    return $parameters
}

# ALIASES

# Aliases of a one-pole density that land on frequency when sampled at rate: the sum over
# every integer k of 1 / (1 + ((frequency + k rate) / pole)^2). The nearest terms are summed
# one by one and the rest are taken as the noise bench's closed-form tail.
proc budget::alias_count {frequency pole rate} {
    if {$pole <= 0 || $rate <= 0} {
        error "an alias count needs a positive pole and rate, not $pole and $rate"
    }
    set offset [expr {$frequency - round($frequency / $rate) * $rate}]
    set reach [expr {max(64, int(ceil(16.0 * $pole / $rate)))}]
    set sum 0.0
    for {set k -$reach} {$k <= $reach} {incr k} {
        set sum [expr {$sum + 1.0 / (1.0 + (($offset + $k * $rate) / $pole) ** 2)}]
    }
    set last [expr {($reach + 0.5) * $rate}]
    return [expr {$sum + [folding::one_pole_tail 1.0 $pole $last $rate]}]
}

# The tank is taken as a one-pole density moved up to its centre, half its band wide. The
# aliases of +f and of -f then fall on two combs offset from the centre.
proc budget::tank_aliases {center q frequency rate} {
    set half [expr {$center / (2.0 * $q)}]
    return [expr {[alias_count [expr {$frequency - $center}] $half $rate] \
        + [alias_count [expr {-$frequency - $center}] $half $rate]}]
}

# STAGES

# kT/C of one rank after sampling, differential, as a density in V^2/Hz
proc budget::sampled_ktc {kelvin capacitance rate} {
    if {$capacitance <= 0 || $rate <= 0} {
        error "kT/C needs a positive capacitance and rate, not $capacitance and $rate"
    }
    return [expr {4.0 * $folding::boltzmann * $kelvin / ($capacitance * $rate)}]
}

# Full-period zero-order hold at frequency
proc budget::hold_gain {frequency rate} {
    set x [expr {$folding::pi * $frequency / $rate}]
    if {$x == 0.0} {
        return 1.0
    }
    return [expr {sin($x) / $x}]
}

proc budget::jitter_snr_db {frequency sigma} {
    return [expr {-20.0 * log10(2.0 * $folding::pi * $frequency * $sigma)}]
}

# Friis sum in signal order. Each stage is a dict: stage, node, density at the node before
# sampling (V^2/Hz), aliases, gain from rfp minus rfn to the node, and referred (V^2/Hz).
# The VGA's own noise is not sampled, so its gain before includes the hold. The servo's share
# is taken out of the VGA's density and listed as a stage of its own.
proc budget::noise_stages {parameters} {
    dict with parameters {}
    set rate [expr {$clock_mhz * 1e6}]
    set frequency [expr {$if_mhz * 1e6}]
    set at_c1 [expr {$buffer_gain * $switch_gain}]
    set at_c2 [expr {$at_c1 * $rank2_gain}]
    set at_vga [expr {$at_c2 * [hold_gain $frequency $rate]}]
    set ktc2 [sampled_ktc $kelvin [expr {$c2_ff * 1e-15}] $rate]
    if {$servo_nv > $vga_nv} {
        error "servo_nv, $servo_nv nV/rtHz, is part of vga_nv and cannot exceed it"
    }
    set rows [list \
        [list "Source and tank" rfp-rfn [expr {($tank_nv * 1e-9) ** 2}] \
            [tank_aliases [expr {$tank_center_mhz * 1e6}] $tank_q $frequency $rate] 1.0] \
        [list "Buffer" bp-bn [expr {($buffer_nv * 1e-9) ** 2}] \
            [alias_count $frequency [expr {$track_pole_ghz * 1e9}] $rate] $buffer_gain] \
        [list "Rank 1, kT/C1" C1 [sampled_ktc $kelvin [expr {$c1_ff * 1e-15}] $rate] 1.0 $at_c1] \
        [list "Rank 2, kT/C2" C2 $ktc2 1.0 $at_c2] \
        [list "Rank-2 follower" C2 [expr {$rank2_follower * $ktc2}] 1.0 $at_c2] \
        [list "VGA at the IF" "VGA input" [expr {($vga_nv * 1e-9) ** 2 - ($servo_nv * 1e-9) ** 2}] 1.0 $at_vga] \
        [list "Offset servo at the IF" "VGA input" [expr {($servo_nv * 1e-9) ** 2}] 1.0 $at_vga]]
    set stages {}
    foreach row $rows {
        lassign $row stage node density aliases gain
        lappend stages [dict create stage $stage node $node density $density aliases $aliases \
            gain $gain referred [expr {$density * $aliases / $gain ** 2}]]
    }
    return $stages
}

# Input-referred total of the stages, in V/rtHz
proc budget::noise_total {stages} {
    set sum 0.0
    foreach stage $stages {
        set sum [expr {$sum + [dict get $stage referred]}]
    }
    return [expr {sqrt($sum)}]
}

# Gain line-up at the top code as pairs of stage and gain
proc budget::gain_stages {parameters} {
    dict with parameters {}
    set hold [hold_gain [expr {$if_mhz * 1e6}] [expr {$clock_mhz * 1e6}]]
    return [list \
        [list "Buffer at L1" $buffer_gain] \
        [list "Rank-1 switch at L1" $switch_gain] \
        [list "Rank 2 at the IF" $rank2_gain] \
        [list "Full-period hold at the IF" $hold] \
        [list "VGA at the IF, code 7" $vga_gain]]
}

proc budget::chain_gain_db {stages} {
    set product 1.0
    foreach stage $stages {
        set product [expr {$product * [lindex $stage 1]}]
    }
    return [expr {20.0 * log10($product)}]
}

proc budget::power_blocks {parameters} {
    dict with parameters {}
    return [list \
        [list "Buffer" $buffer_mw] \
        [list "Track-and-hold" $th_mw] \
        [list "VGA" $vga_mw] \
        [list "Bias" $bias_mw] \
        [list "Phase generator" $clk_mw]]
}

proc budget::power_total {blocks} {
    set sum 0.0
    foreach block $blocks {
        set sum [expr {$sum + [lindex $block 1]}]
    }
    return $sum
}

# met or missed against a bound; sense is min or max
proc budget::verdict {value bound sense} {
    switch -- $sense {
        min {set met [expr {$value >= $bound}]}
        max {set met [expr {$value <= $bound}]}
        default {error "a bound is min or max, not $sense"}
    }
    return [expr {$met ? "met" : "missed"}]
}

# REPORT

# Rows of cells in aligned columns under the header row. A column of numbers is set to the
# right, any other to the left.
proc budget::table {rows} {
    set widths {}
    set numeric {}
    set index 0
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {$column >= [llength $widths]} {
                lappend widths 0
                lappend numeric 1
            }
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            if {$index > 0 && $cell ne "" && ![string is double -strict $cell]} {
                lset numeric $column 0
            }
            incr column
        }
        incr index
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths right $numeric {
            lappend cells [format [expr {$right ? "%${width}s" : "%-${width}s"}] $cell]
        }
        lappend lines "  [string trimright [join $cells "   "]]"
    }
    return [join $lines \n]
}

proc budget::report {parameters} {
    dict with parameters {}
    set text {}

    # NOISE
    set stages [noise_stages $parameters]
    set total [noise_total $stages]
    set total_nv [expr {$total * 1e9}]
    lappend text "Noise at the IF, referred to rfp minus rfn (tt at 105 C, code 7)" ""
    set rows [list {Stage Node "nV/rtHz at node" Aliases "Gain before" "nV/rtHz referred" "Share %"}]
    foreach row $stages {
        dict with row {}
        lappend rows [list $stage $node [format %.2f [expr {sqrt($density) * 1e9}]] [format %.2f $aliases] \
            [format %.3f $gain] [format %.2f [expr {sqrt($referred) * 1e9}]] \
            [format %.1f [expr {100.0 * $referred / $total ** 2}]]]
    }
    lappend rows [list Total "" "" "" "" [format %.2f $total_nv] 100.0]
    lappend text [table $rows] ""
    lappend text "The share is of the noise power. kT/C is 4kT/(C fs) after sampling, so each rank counts once."
    lappend text [format "The budget gives %.2f nV/rtHz and the noise bench %.2f nV/rtHz (input_nv, tt at 105 C), %+.2f dB apart." \
        $total_nv $bench_noise_nv [expr {20.0 * log10($total_nv / $bench_noise_nv)}]]
    lappend text "Both are estimates, because ngspice has no periodic noise analysis."
    lappend text [format "Against at most %g nV/rtHz: %s. Against the stretch of %g nV/rtHz: %s." \
        $noise_max_nv [verdict $total_nv $noise_max_nv max] \
        $noise_stretch_nv [verdict $total_nv $noise_stretch_nv max]] ""

    # JITTER
    set sigma [expr {$jitter_ps * 1e-12}]
    lappend text [format "Jitter-limited SNR, -20 log10(2 pi f sigma), for %g ps rms" $jitter_ps] ""
    set rows [list {Carrier MHz "SNR dB"}]
    foreach {carrier mhz} [list L1 $l1_mhz L2C $l2c_mhz] {
        lappend rows [list $carrier [format %.2f $mhz] [format %.2f [jitter_snr_db [expr {$mhz * 1e6}] $sigma]]]
    }
    lappend text [table $rows] ""

    # GAIN
    set gains [gain_stages $parameters]
    set chain [chain_gain_db $gains]
    lappend text "Gain line-up (tt at 105 C, code 7)" ""
    set rows [list {Stage Gain dB "Chain dB"}]
    set product 1.0
    foreach pair $gains {
        lassign $pair stage gain
        set product [expr {$product * $gain}]
        lappend rows [list $stage [format %.3f $gain] [format %+.2f [expr {20.0 * log10($gain)}]] \
            [format %+.2f [expr {20.0 * log10($product)}]]]
    }
    lappend text [table $rows] ""
    lappend text [format "Conversion gain %.2f dB against at least %g dB: %s. The l1 bench gives %.2f dB at tt (27 C)." \
        $chain $gain_min_db [verdict $chain $gain_min_db min] $l1_gain_db] ""

    # POWER
    set blocks [power_blocks $parameters]
    set power [power_total $blocks]
    lappend text "Power per block (tt, 1.2 V, 27 C, code 7)" ""
    set rows [list {Block mW "Share %"}]
    foreach pair $blocks {
        lassign $pair block mw
        lappend rows [list $block [format %.2f $mw] [format %.1f [expr {100.0 * $mw / $power}]]]
    }
    lappend rows [list Total [format %.2f $power] 100.0]
    lappend text [table $rows] ""
    lappend text [format "Power %.2f mW against at most %g mW at tt: %s. The l1 bench gives %.2f mW at tt." \
        $power $power_max_mw [verdict $power $power_max_mw max] $l1_power_mw]
    return [join $text \n]
}

proc budget::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh budget/budget.tcl PARAMETER_FILE"
    }
    set path [lindex $arguments 0]
    set parameters [read_parameters $path]
    puts "Bloss error budget, figures from $path\n"
    puts [report $parameters]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
