# Record of make wake-ss-hot: the wake bench's CI run beside its 3 us run at ss_hot.
lassign $argv folder record

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

# The one run folder of the wake bench under a sim's output
proc run_folder {root} {
    set folders [glob -nocomplain -type d [file join $root spec wake *]]
    if {[llength $folders] != 1} {
        error "expected one wake run under $root, found [llength $folders]"
    }
    return [lindex $folders 0]
}

proc figure {root name} {
    set text [text_of [file join [run_folder $root] post.log]]
    if {![regexp -line "^$name = (\\S+)$" $text - value] || ![string is double -strict $value]} {
        error "no $name in the wake run under $root"
    }
    return $value
}

# Blocks simulated as schematics, from the sim's last line, which lists them
proc schematic_blocks {root} {
    if {![regexp {Schematic of ([^;]+);} [text_of $root.log] - blocks]} {
        error "$root.log names no schematic blocks"
    }
    return [lmap block [split $blocks ,] {string trim $block}]
}

# Record length in us, from the post script's last line
proc length {root} {
    set text [text_of [file join [run_folder $root] post.log]]
    if {![regexp {record of ([0-9.]+) us} $text - value]} {
        error "no record length in the wake run under $root"
    }
    return $value
}

# COMPARISON
# The CI run stands for the 3 us one when each settled value lies within half its band of the
# 3 us run's and each wake-up time is the same within a clock period (0.0167 us).
set short [file join $folder ci]
set long [file join $folder 3us]
set short_us [length $short]
set long_us [length $long]
set rows {
    bias_wake_us {Bias within 1 %} us 0.0167
    rank2_wake_us {Rank-2 level within 5 mV} us 0.0167
    vga_cm_wake_us {VGA output common mode within 5 mV} us 0.0167
    bias_settled_mv {Settled bias (degeneration drop)} mV 0.5
    rank2_settled_v {Settled rank-2 level} V 0.0025
    vga_cm_settled_v {Settled output common mode} V 0.0025
    bias_drift_pct {Bias drift over the last 200 ns} % {}
    rank2_drift_mv {Rank-2 level drift over the last 200 ns} mV {}
    vga_cm_drift_mv {Output common mode drift over the last 200 ns} mV {}
    offset_end_mv {Differential output offset at the end of the run} mV {}
}
set table {}
set failed {}
foreach {name label unit tolerance} $rows {
    set one [figure $short $name]
    set three [figure $long $name]
    set agreement {}
    if {$tolerance ne {}} {
        set tolerance_value [expr {$name eq "bias_settled_mv" ? 0.005 * abs($three) : $tolerance}]
        set agreement [expr {abs($one - $three) <= $tolerance_value ? "yes" : "no"}]
        if {$agreement eq "no"} {
            lappend failed $name
        }
    }
    lappend table [format "| %s | %.4g | %.4g | %s | %s |" $label [expr {$one + 0.0}] [expr {$three + 0.0}] $unit $agreement]
}
foreach root [list $short $long] {
    set trees($root) [text_of $root.tree]
    set kinds($root) [expr {"bloss_th" in [schematic_blocks $root] ? "schematic" : "extracted"}]
    set seconds($root) [expr {[file readable $root.cpu] ? [string trim [text_of $root.cpu]] : "not recorded"}]
}
if {$trees($short) ne $trees($long)} {
    error "the two runs were made on different trees"
}
set tree [split $trees($short) \n]
set commit [lindex $tree 0]
set changes [lrange $tree 1 end]

set channel [open $record w]
puts $channel "# Wake-up at ss_hot, CI run and 3 us run\n"
puts $channel "The wake bench (benches/wake.sp) powers the chain up from an operating point with en low. The clock runs at 60 MHz and there is no RF. en rises at 50 ns through 1 kOhm, and each figure is taken from clock-period means. The settled value is the mean of the last 200 ns of each run, so the settled values of the CI run ($short_us us of record) are checked here against a run of $long_us us.\n"
puts $channel "Command, on commit $commit ([expr {[llength $changes] ? "with changes to [join [lmap line $changes {lindex $line end}] {, }]" : "no uncommitted changes in the sources"}]), track-and-hold $kinds($long), the other blocks [join [lsort [lsearch -all -inline -not [schematic_blocks $long] bloss_th]] {, }] schematic:\n"
puts $channel "```\nmake wake-ss-hot\n```\n"
puts $channel "| Figure | $short_us us run | $long_us us run | Unit | Agrees |"
puts $channel "|---|---|---|---|---|"
puts $channel [join $table \n]
puts $channel ""
puts $channel "A settled value agrees when it lies within half its band of the 3 us run's (0.5 % of the bias, 2.5 mV of a level), and a wake-up time when it is the same within a clock period. The runs took $seconds($short) and $seconds($long) CPU seconds."
if {[llength $failed]} {
    puts $channel "\nThe CI run does not agree on [join $failed {, }]."
}
close $channel
puts "wrote $record"
