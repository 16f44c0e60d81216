package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. budget budget.tcl]
source $script

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

proc case {name} {
    file join $::here cases budget_$name.params
}

# Referred noise of each stage in nV/rtHz, by stage name
proc referred_nv {parameters} {
    set result {}
    foreach stage [budget::noise_stages $parameters] {
        dict set result [dict get $stage stage] [expr {sqrt([dict get $stage referred]) * 1e9}]
    }
    return $result
}

# Exit status and output, standard error included, of the budget run as a script. exec adds
# its own line to the output of a failed child, which is taken off again.
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ALIAS SUM
# Known answers from the closed form (pi fp/fs) sinh(2 pi fp/fs) / (cosh(2 pi fp/fs) - cos(2 pi f/fs)),
# checked beside a direct sum over four million aliases.

test alias-1 {the alias sum matches the closed form where fp is half the clock} -body {
    expr {[relative [budget::alias_count 15.42e6 30e6 60e6] 1.5590271494182397] < 1e-6}
} -result 1

test alias-2 {the alias sum at the design's track pole} -body {
    expr {[relative [budget::alias_count 15.42e6 4.34e9 60e6] 227.24186860966168] < 1e-6}
} -result 1

test alias-3 {at zero offset with fp equal to the clock the sum is pi coth(pi)} -body {
    expr {[relative [budget::alias_count 0.0 60e6 60e6] 3.153348094937162] < 1e-6}
} -result 1

test alias-4 {f and fs swapped give another known answer, so neither can stand for the other} -body {
    list [expr {[relative [budget::alias_count 15.42e6 30e6 60e6] 1.5590271494182397] < 1e-6}] \
        [expr {[relative [budget::alias_count 60e6 30e6 15.42e6] 6.112094468762828] < 1e-6}]
} -result {1 1}

test alias-5 {the noise bench's closed form gives the same known answers} -body {
    list [expr {[relative [folding::one_pole_folded 1.0 30e6 15.42e6 60e6] 1.5590271494182397] < 1e-9}] \
        [expr {[relative [folding::one_pole_folded 1.0 4.34e9 15.42e6 60e6] 227.24186860966168] < 1e-9}] \
        [expr {[relative [folding::one_pole_folded 1.0 30e6 60e6 15.42e6] 6.112094468762828] < 1e-9}]
} -result {1 1 1}

test alias-6 {an offset of whole clock periods leaves the sum alone} -body {
    set near_band [budget::alias_count 15.42e6 78.8e6 60e6]
    set far_band [budget::alias_count [expr {15.42e6 - 26 * 60e6}] 78.8e6 60e6]
    expr {[relative $far_band $near_band] < 1e-9}
} -result 1

test alias-7 {a pole of zero fails} -body {
    budget::alias_count 15.42e6 0 60e6
} -returnCodes error -match glob -result {*positive pole and rate*}

test tank-1 {a Q of 10 at 1575 MHz on a 60 MHz clock reaches 2 pi a coth(2 pi a) aliases, a = B / (2 fs)} -body {
    expr {[relative [budget::tank_aliases 1575e6 10 15e6 60e6] 8.246681848943092] < 1e-6}
} -result 1

test tank-2 {twice the Q reaches half the aliases} -body {
    set wide [budget::tank_aliases 1575e6 10 15.42e6 60e6]
    set narrow [budget::tank_aliases 1575e6 20 15.42e6 60e6]
    near [expr {$wide / $narrow}] 2.0 0.01
} -result 1

# STAGES

test ktc-1 {kT/C after sampling is 4kT/(C fs), differential} -body {
    expr {[relative [budget::sampled_ktc 300 1e-12 60e6] 2.761298e-16] < 1e-6}
} -result 1

test hold-1 {the full-period hold at 15.42 MHz on a 60 MHz clock} -body {
    list [expr {[relative [budget::hold_gain 15.42e6 60e6] 0.8948404841874958] < 1e-9}] \
        [near [expr {20 * log10([budget::hold_gain 15.42e6 60e6])}] -0.965 0.001]
} -result {1 1}

test jitter-1 {jitter-limited SNR for 2 ps at L1 and at L2C} -body {
    list [near [budget::jitter_snr_db 1575.42e6 2e-12] 34.068 0.001] \
        [near [budget::jitter_snr_db 1227.6e6 2e-12] 36.235 0.001]
} -result {1 1}

test jitter-2 {twice the jitter loses 6.02 dB} -body {
    near [expr {[budget::jitter_snr_db 1575.42e6 2e-12] - [budget::jitter_snr_db 1575.42e6 4e-12]}] 6.0206 0.0001
} -result 1

# FRIIS SUM

test friis-1 {each stage is referred by the gains before it} -body {
    set referred [referred_nv [budget::read_parameters [case unit]]]
    set result {}
    foreach {stage expected} {
        "Source and tank" 5.7434072984398705
        "Buffer" 25.066282746310005
        "Rank 1, kT/C1" 41.542884468943654
        "Rank 2, kT/C2" 65.2783451511986
        "Rank-2 follower" 65.2783451511986
        "VGA at the IF" 11.94945251988641
        "Offset servo at the IF" 3.085335373721088
    } {
        lappend result [expr {[relative [dict get $referred $stage] $expected] < 1e-5}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test friis-3 {a servo share above the VGA's whole density fails} -setup {
    set parameters [budget::read_parameters [case unit]]
    dict set parameters servo_nv 5.0
} -body {
    budget::noise_stages $parameters
} -returnCodes error -match glob -result {servo_nv, 5.0 nV/rtHz, is part of vga_nv*}

test friis-2 {the total is the root sum of the referred powers} -body {
    set stages [budget::noise_stages [budget::read_parameters [case unit]]]
    expr {[relative [budget::noise_total $stages] 105.17580477165417e-9] < 1e-5}
} -result 1

test friis-3 {buffer and rank-2 gains swapped move the buffer and rank-1 rows and leave rank 2} -body {
    set parameters [budget::read_parameters [case unit]]
    set swapped [dict merge $parameters {buffer_gain 0.9 rank2_gain 0.5}]
    set before [referred_nv $parameters]
    set after [referred_nv $swapped]
    list [near [expr {[dict get $before "Rank 1, kT/C1"] / [dict get $after "Rank 1, kT/C1"]}] 1.8 1e-9] \
        [near [expr {[dict get $before Buffer] / [dict get $after Buffer]}] 1.8 1e-9] \
        [near [dict get $before "Rank 2, kT/C2"] [dict get $after "Rank 2, kT/C2"] 1e-9]
} -result {1 1 1}

test friis-4 {the follower is its own factor on kT/C2} -body {
    set parameters [budget::read_parameters [case unit]]
    set referred [referred_nv [dict merge $parameters {rank2_follower 2.5}]]
    near [expr {([dict get $referred "Rank-2 follower"] / [dict get $referred "Rank 2, kT/C2"]) ** 2}] 2.5 1e-9
} -result 1

# GAIN, POWER AND LIMITS

test gain-1 {the chain gain is the product of the line-up, hold included} -body {
    near [budget::chain_gain_db [budget::gain_stages [budget::read_parameters [case unit]]]] 16.2346 0.0001
} -result 1

test power-1 {the power total is the sum of the blocks} -body {
    budget::power_total [budget::power_blocks [budget::read_parameters [case unit]]]
} -result 7.75

test verdict-1 {a bound judged with the value under and over it, at most and at least} -body {
    list [budget::verdict 53.0 70.0 max] [budget::verdict 71.0 70.0 max] \
        [budget::verdict 26.0 24.0 min] [budget::verdict 23.0 24.0 min]
} -result {met missed met missed}

test verdict-2 {a bound that is neither min nor max fails} -body {
    budget::verdict 1 2 most
} -returnCodes error -result {a bound is min or max, not most}

# PARAMETER FILE

test params-1 {every figure of the test file is read as a number} -body {
    set parameters [budget::read_parameters [case unit]]
    list [dict size $parameters] [dict get $parameters c2_ff] [dict get $parameters clk_mw]
} -result {32 500.0 0.25}

test params-2 {a missing file fails} -body {
    budget::read_parameters [case absent]
} -returnCodes error -match glob -result {no parameter file */budget_absent.params}

test params-3 {a missing key fails} -body {
    budget::read_parameters [case missing_key]
} -returnCodes error -match glob -result {*budget_missing_key.params gives no vga_nv}

test params-4 {a garbled value fails} -body {
    budget::read_parameters [case garbled]
} -returnCodes error -match glob -result {*line 9: buffer_nv value '0,91' is not a number}

test params-5 {a figure that names no run fails} -body {
    budget::read_parameters [case no_run]
} -returnCodes error -match glob -result {*line 12: c2_ff has no comment naming the run that made it}

test params-6 {a misspelt name fails} -body {
    budget::read_parameters [case unknown]
} -returnCodes error -match glob -result {*line 10: unknown parameter track_pole_gz}

test params-7 {the project's parameter file reads} -body {
    dict size [budget::read_parameters [file join $here .. budget bloss.params]]
} -result 32

# RUN AS A SCRIPT

test script-1 {a missing file exits non-zero with its name} -body {
    run_script [case absent]
} -match glob -result {1 {budget: no parameter file */budget_absent.params}}

test script-2 {a garbled file exits non-zero} -body {
    run_script [case garbled]
} -match glob -result {1 {budget: *is not a number}}

test script-3 {no argument exits non-zero with the usage} -body {
    run_script
} -result {1 {budget: usage: tclsh budget/budget.tcl PARAMETER_FILE}}

test script-4 {the project's file gives every section and no line that sign-off would read as a figure} -body {
    lassign [run_script [file join $here .. budget bloss.params]] status output
    list $status \
        [regexp -line {^\s*Total\s+[0-9.]+\s+100\.0$} $output] \
        [regexp {Jitter-limited SNR} $output] \
        [regexp {Gain line-up} $output] \
        [regexp {Power per block} $output] \
        [regexp {Both are estimates} $output] \
        [regexp -line {^\s*\S+\s*=\s*[-+0-9.]} $output]
} -result {0 1 1 1 1 1 0}

cleanupTests
