package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches design convergence.tcl]

set scratch [makeDirectory convergence_scratch]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder as signoff leaves it, with the CPU time and tree beside it.
proc run {folder name bench figures {seconds 12.5} {measured {}}} {
    set path [file join $folder $name]
    set text ""
    dict for {figure value} $figures {
        append text "$figure = $value\n"
    }
    write [file join $path spec $bench tt post.log] $text
    set text "Transient analysis\n"
    dict for {figure value} $measured {
        append text [format "%-20s=  %e at=  2.877949e-07\n" $figure $value]
    }
    write [file join $path spec $bench tt run.log] $text
    write [file join $path spec $bench tt [dict get {l1 stress.dat sfdr sfdr.dat th rank2.dat} $bench]] "0 0.1\n1e-11 0.1\n2e-11 0.1\n"
    write $path.cpu "$seconds\n"
    write $path.tree "abc1234\n"
}

# READING

test setting-1 {a window parameter on a deck's .param line} -body {
    convergence::setting ".param nsettle=6 nwin=16 tmax=20p offset_mv=0\n.param tstart={tck+nsettle/fclk}" nwin
} -result 16

test setting-2 {a window parameter in a command's record} -body {
    convergence::setting "    variable record {.param code=7 nsettle=4 nwin=6}" nsettle
} -result 4

test setting-3 {a missing parameter fails} -body {
    convergence::setting ".param nsamples=128" nsettle
} -returnCodes error -result {nsettle is set 0 times, not once}

test setting-4 {a parameter set twice fails} -body {
    convergence::setting ".param nsettle=6\n.param nsettle=3" nsettle
} -returnCodes error -result {nsettle is set 2 times, not once}

test cpu-1 {the user time on the last line, after a non-zero exit} -body {
    write [file join $scratch failed.cpu] "Command exited with non-zero status 1\n93.41\n"
    convergence::cpu [file join $scratch failed.cpu]
} -result 93.41

test cpu-2 {a garbled time fails} -body {
    write [file join $scratch garbled.cpu] "93.4s\n"
    convergence::cpu [file join $scratch garbled.cpu]
} -returnCodes error -match glob -result {*holds no CPU time}

test cpu-3 {a missing time fails} -body {
    convergence::cpu [file join $scratch none.cpu]
} -returnCodes error -match glob -result {no CPU time *}

test figure-1 {a printed figure} -body {
    run $scratch figure-ok l1 {gain_db 27.0771 if_mhz 15.4210}
    convergence::figure [file join $scratch figure-ok] l1 if_mhz
} -result 15.4210

test figure-2 {a figure that is not printed fails} -body {
    run $scratch figure-missing l1 {gain_db 27.0771}
    convergence::figure [file join $scratch figure-missing] l1 if_mhz
} -returnCodes error -match glob -result {no if_mhz in *}

test figure-4 {a figure that the deck measured} -body {
    run $scratch figure-measured l1 {gain_db 27.0771} 12.5 {headroom_sink_mv 158.98}
    convergence::figure [file join $scratch figure-measured] l1 headroom_sink_mv
} -result 1.589800e+02

test figure-5 {a figure given twice fails} -body {
    run $scratch figure-twice l1 {gain_db 27.0771} 12.5 {gain_db 27.1}
    write [file join $scratch figure-twice spec l1 tt post.log] "gain_db = 27.0771\ngain_db = 27.1\n"
    convergence::figure [file join $scratch figure-twice] l1 gain_db
} -returnCodes error -match glob -result {gain_db is given 2 times in *}

test figure-3 {a garbled figure fails} -body {
    run $scratch figure-garbled l1 {gain_db nan}
    convergence::figure [file join $scratch figure-garbled] l1 gain_db
} -returnCodes error -match glob -result {no gain_db in *}

test points-1 {time points are the rows of the data file} -body {
    run $scratch points-ok sfdr {sfdr_db 53.0}
    convergence::points [file join $scratch points-ok] sfdr sfdr.dat
} -result 3

test points-2 {an empty data file fails} -body {
    run $scratch points-empty sfdr {sfdr_db 53.0}
    write [file join $scratch points-empty spec sfdr tt sfdr.dat] ""
    convergence::points [file join $scratch points-empty] sfdr sfdr.dat
} -returnCodes error -match glob -result {*holds no record}

test runs-1 {window runs by bench, corner and window} -body {
    set folder [file join $scratch names]
    file mkdir [file join $folder l1-ss_cold-4-8] [file join $folder sfdr-tt-3]
    set runs [convergence::runs $folder]
    list [dict keys $runs] [dict keys [dict get $runs l1 ss_cold]] [dict keys [dict get $runs sfdr tt]]
} -result {{l1 sfdr} {{4 8}} 3}

test runs-2 {a folder that is no window run fails} -body {
    set folder [file join $scratch badnames]
    file mkdir [file join $folder l1-tt-four-8]
    convergence::runs $folder
} -returnCodes error -result {l1-tt-four-8 is no window run}

# JUDGING

set bounds {gain_db 0.1}

test judge-1 {the worst corner is found whichever corner holds it, with its sign} -body {
    set first {tt {{6 16} {gain_db 27.00} {4 8} {gain_db 27.01}} ss_cold {{6 16} {gain_db 25.60} {4 8} {gain_db 25.57}}}
    set second {tt {{6 16} {gain_db 27.00} {4 8} {gain_db 26.97}} ss_cold {{6 16} {gain_db 25.60} {4 8} {gain_db 25.61}}}
    set a [dict get [convergence::judge $first {6 16} $bounds] {4 8} worst gain_db]
    set b [dict get [convergence::judge $second {6 16} $bounds] {4 8} worst gain_db]
    list [lindex $a 1] [format %.2f [lindex $a 0]] [lindex $b 1] [format %.2f [lindex $b 0]]
} -result {ss_cold -0.03 tt -0.03}

test judge-2 {a window is taken within half the bound and refused beyond it} -body {
    set figures {
        tt {{6 16} {gain_db 27.00} {4 8} {gain_db 27.04} {2 4} {gain_db 27.06}}
        ss_cold {{6 16} {gain_db 25.60} {4 8} {gain_db 25.60} {2 4} {gain_db 25.60}}
    }
    set verdicts [convergence::judge $figures {6 16} $bounds]
    list [dict get $verdicts {4 8} accepted] [dict get $verdicts {2 4} accepted]
} -result {1 0}

test judge-3 {a window missing at one corner fails} -body {
    convergence::judge {tt {{6 16} {gain_db 27.0} {4 8} {gain_db 27.0}} ss_cold {{6 16} {gain_db 25.6}}} {6 16} $bounds
} -returnCodes error -result {no gain_db for the window 4-8 at ss_cold}

test judge-4 {a corner without the reference fails} -body {
    convergence::judge {tt {{6 16} {gain_db 27.0}} ss_cold {{4 8} {gain_db 25.6}}} {6 16} $bounds
} -returnCodes error -result {no reference run 6-16 at ss_cold}

test shortest-1 {the taken window with the fewest periods, a shorter refused one passed over} -body {
    convergence::shortest {{4 12} {accepted 1} {4 8} {accepted 1} {2 4} {accepted 0} {3 8} {accepted 1}} {6 16}
} -result {3 8}

test shortest-2 {the reference when no window is taken} -body {
    convergence::shortest {{3} {accepted 0}} 6
} -result 6

test longer-1 {windows run from the longest, the longer settle first on a tie} -body {
    lsort -command convergence::longer {{2 6} {6 16} {4 4} {3 8}}
} -result {{6 16} {3 8} {4 4} {2 6}}

# RECORD

proc windows_case {name settle} {
    global scratch
    set root [file join $scratch $name root]
    write [file join $root benches l1.sp] ".param nsettle=3 nwin=16 tmax=20p\n"
    write [file join $root benches mismatch.tcl] "    variable record {.param code=7 nsettle=4 nwin=8}\n"
    write [file join $root benches sfdr.sp] ".param nsettle=$settle nsamples=128\n"
    write [file join $root benches th.sp] ".param nsettle=3 nsamples=128\n"
    set folder [file join $scratch $name runs]
    set headroom {headroom_vga_mv 72.0 headroom_cascode_mv 188.0 headroom_sink_mv 172.0}
    foreach corner {tt ss_cold} offset {0 -1.4} {
        foreach {window gain} {6-16 27.000 3-16 27.010 6-8 27.010 4-8 27.020 2-4 27.200} {
            run $folder l1-$corner-$window l1 [list gain_db [expr {$gain + $offset}] gain_read_db [expr {$gain + $offset - 0.8}] \
                if_mhz 15.4210 output_offset_mv 9.3] 40 $headroom
        }
        foreach {settle sfdr} {6 53.0 3 53.2} {
            run $folder sfdr-$corner-$settle sfdr [list sfdr_db $sfdr output_mv 260]
            run $folder th-$corner-$settle th [list sfdr_db [expr {$sfdr + 3}] output_mv 90]
        }
    }
    set saved $convergence::root
    set convergence::root $root
    try {
        set verdict [convergence::windows $folder [file join $scratch $name record.md]]
    } finally {
        set convergence::root $saved
    }
    set channel [open [file join $scratch $name record.md] r]
    set text [read $channel]
    close $channel
    return [list $verdict $text]
}

test record-1 {decks on taken windows pass, and the record names its generator and tree} -body {
    lassign [windows_case taken 3] verdict text
    list $verdict [regexp {Generated by `make convergence-windows`} $text] [regexp {commit abc1234 \(18 runs\)} $text] \
        [regexp {The shortest taken is 3, 16, and benches/l1.sp has 3, 16, taken} $text] \
        [regexp {The shortest taken is 4, 8, and benches/mismatch.tcl has 4, 8, taken} $text]
} -result {pass 1 1 1 1}

test record-4 {a window that shortens a kept length is shown and not taken} -body {
    lassign [windows_case kept 3] verdict text
    list [regexp {\| 4, 8 \| tt \| 27.0200 \| \+0.0200 \|} $text] [regexp {and the same nwin: 3, 16\. The shortest} $text]
} -result {1 1}

test record-2 {a deck on a window that was not run fails} -body {
    lindex [windows_case untaken 2] 0
} -result fail

test record-3 {a missing run folder fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    convergence::windows $folder [file join $scratch empty.md]
} -returnCodes error -result {no l1 window runs}

cleanupTests
