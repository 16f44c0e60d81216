# Minutes of every run of a sign-off run folder, by bench, for the README's CPU table. Each run is
# one ngspice thread, so its length from its first file to its last is about its CPU time.
lassign $argv folder

proc files_below {path} {
    set found [glob -nocomplain -types f -directory $path *]
    foreach folder [glob -nocomplain -types d -directory $path *] {
        lappend found {*}[files_below $folder]
    }
    return $found
}

# Minutes from the first file written in a run folder to the last
proc run_minutes {path} {
    set times [lmap file [files_below $path] {file mtime $file}]
    if {[llength $times] < 2} {
        error "$path holds fewer than two files"
    }
    return [expr {([tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]) / 60.0}]
}

# bench -> list of {run minutes} under one spec folder
proc bench_runs {spec} {
    set benches [dict create]
    foreach bench [lsort [glob -nocomplain -types d -tails -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -tails -directory [file join $spec $bench] *]] {
            dict lappend benches $bench [list $run [run_minutes [file join $spec $bench $run]]]
        }
    }
    return $benches
}

proc rows {label benches} {
    set lines {}
    dict for {bench runs} $benches {
        set total 0.0
        set slowest {{} -1}
        foreach entry $runs {
            lassign $entry run minutes
            set total [expr {$total + $minutes}]
            if {$minutes > [lindex $slowest 1]} {
                set slowest $entry
            }
        }
        lappend lines [format "| %s | %s | %d | %.1f | %.1f (%s) |" $label $bench [llength $runs] $total [lindex $slowest 1] [lindex $slowest 0]]
    }
    return $lines
}

if {![file isdirectory [file join $folder spec]]} {
    error "no spec folder under $folder: run signoff first"
}
set lines [list "| Part | Bench | Runs | Minutes, all runs | Slowest run, minutes (run) |" "|---|---|---|---|---|"]
lappend lines {*}[rows rows [bench_runs [file join $folder spec]]]
foreach fault [lsort [glob -nocomplain -types d -tails -directory [file join $folder faults] *]] {
    lappend lines {*}[rows $fault [bench_runs [file join $folder faults $fault run spec]]]
}
puts [join $lines \n]
