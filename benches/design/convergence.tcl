source [file join [file dirname [info script]] .. lib signal.tcl]

namespace eval convergence {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Each bench's deck or command holding its window, the window's names, the runs that it is
    # read from with the data file that has a row for each time point, the reference window, the figures judged with their bounds, and figures shown
    # beside them. A window is taken only when it stays within half of every bound at every
    # corner, to keep a margin. l1 keeps its record length, because its headroom figures are
    # least values over the record, and a shorter record sees fewer phases of the held IF and
    # reads more room.
    variable benches {
        l1 {
            source benches/l1.sp names {nsettle nwin} from l1 data stress.dat reference {6 16} keep nwin
            figures {gain_db 0.1 dB gain_read_db 0.1 dB if_mhz 0.02 MHz}
            shown {headroom_vga_mv headroom_cascode_mv headroom_sink_mv}
        }
        mismatch {
            source benches/mismatch.tcl names {nsettle nwin} from l1 data stress.dat reference {6 8} keep {}
            figures {gain_db 0.1 dB}
            shown output_offset_mv
        }
        sfdr {
            source benches/sfdr.sp names nsettle from sfdr data sfdr.dat reference 6 keep {}
            figures {sfdr_db 1.0 dB}
            shown output_mv
        }
        th {
            source benches/th.sp names nsettle from th data rank2.dat reference 6 keep {}
            figures {sfdr_db 1.0 dB}
            shown output_mv
        }
    }
}

# A figure of one run folder found under root: printed by the post script, or else measured
# by the deck.
proc convergence::figure {root bench name} {
    set folders [glob -nocomplain -type d [file join $root spec $bench *]]
    if {[llength $folders] != 1} {
        error "expected one $bench run under $root, found [llength $folders]"
    }
    set folder [lindex $folders 0]
    foreach {file pattern} [list post.log "^$name = (\\S+)$" run.log "^$name\\s+=\\s+(\\S+)"] {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "no $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set values [regexp -all -line -inline $pattern $text]
        if {[llength $values] > 2} {
            error "$name is given [expr {[llength $values] / 2}] times in $path"
        }
        if {[llength $values] == 2} {
            set value [lindex $values 1]
            if {![finite $value]} {
                error "no $name in $path"
            }
            return $value
        }
    }
    error "no $name in [file join $folder post.log] or run.log"
}

proc convergence::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} small] && $small}]
}

# Time points of a run: the rows of a data file written before any linearize.
proc convergence::points {root bench file} {
    set paths [glob -nocomplain [file join $root spec $bench * $file]]
    if {[llength $paths] != 1} {
        error "expected one $file under $root, found [llength $paths]"
    }
    set channel [open [lindex $paths 0] r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            incr count
        }
    }
    close $channel
    if {$count < 2} {
        error "[lindex $paths 0] holds no record"
    }
    return $count
}

# User CPU seconds that /usr/bin/time -f %U wrote, on the file's last line.
proc convergence::cpu {path} {
    if {![file readable $path]} {
        error "no CPU time $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set value [string trim [lindex $lines end]]
    if {![finite $value] || $value <= 0} {
        error "$path holds no CPU time"
    }
    return $value
}

# The value of a window parameter on the .param lines of a deck or of a command's record.
# A parameter that is missing or set twice fails.
proc convergence::setting {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {\.param\s(.*)$} $line -> assignments]} {
            foreach {all value} [regexp -all -inline "\\m$name=(\\d+)\\M" $assignments] {
                lappend values $value
            }
        }
    }
    if {[llength $values] != 1} {
        error "$name is set [llength $values] times, not once"
    }
    return [lindex $values 0]
}

# Window runs under folder, named BENCH-CORNER-SETTLE[-PERIODS], as a dict of
# runs -> corner -> window -> folder.
proc convergence::runs {folder} {
    set found [dict create]
    foreach path [glob -nocomplain -type d [file join $folder *]] {
        set parts [split [file tail $path] -]
        set window [lrange $parts 2 end]
        if {[llength $parts] < 3 || [llength [lsearch -all -inline -not -regexp $window {^\d+$}]]} {
            error "[file tail $path] is no window run"
        }
        dict set found [lindex $parts 0] [lindex $parts 1] $window $path
    }
    return $found
}

# Per candidate window, the largest difference of each figure from the reference over the
# corners, and whether every one is within half its bound. Figures are a dict of
# corner -> window -> figure -> value. Returns window -> {accepted 0|1 worst {figure {difference corner}}}.
proc convergence::judge {figures reference bounds} {
    set verdicts [dict create]
    dict for {corner windows} $figures {
        if {![dict exists $windows $reference]} {
            error "no reference run [join $reference -] at $corner"
        }
    }
    set corners [dict keys $figures]
    set candidates [lsort -unique [concat {*}[lmap corner $corners {dict keys [dict get $figures $corner]}]]]
    foreach window $candidates {
        if {$window eq $reference} continue
        set accepted 1
        set worst [dict create]
        dict for {name bound} $bounds {
            set largest -1
            set where ""
            foreach corner $corners {
                if {![dict exists $figures $corner $window $name]} {
                    error "no $name for the window [join $window -] at $corner"
                }
                set difference [expr {[dict get $figures $corner $window $name] - [dict get $figures $corner $reference $name]}]
                if {abs($difference) > $largest} {
                    set largest [expr {abs($difference)}]
                    dict set worst $name [list $difference $corner]
                }
            }
            if {$largest > $bound / 2.0} {
                set accepted 0
            }
        }
        dict set verdicts $window [dict create accepted $accepted worst $worst]
    }
    return $verdicts
}

# The accepted window with the fewest periods in all, the later one first on a tie,
# or the reference when none is accepted.
proc convergence::shortest {verdicts reference} {
    set best $reference
    dict for {window verdict} $verdicts {
        if {[dict get $verdict accepted] && [tcl::mathop::+ {*}$window] < [tcl::mathop::+ {*}$best]} {
            set best $window
        }
    }
    return $best
}

proc convergence::text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc convergence::trees {runs} {
    set trees [dict create]
    dict for {bench corners} $runs {
        dict for {corner windows} $corners {
            dict for {window path} $windows {
                set tree [string trim [text_of $path.tree]]
                if {$tree eq ""} {
                    error "$path.tree is empty"
                }
                dict lappend trees $tree [file tail $path]
            }
        }
    }
    return $trees
}

# Largest first, by the periods in all, then by the settle periods.
proc convergence::longer {a b} {
    set order [expr {[tcl::mathop::+ {*}$b] - [tcl::mathop::+ {*}$a]}]
    if {$order == 0} {
        set order [expr {[lindex $b 0] - [lindex $a 0]}]
    }
    return [expr {$order > 0 ? 1 : ($order < 0 ? -1 : 0)}]
}

proc convergence::typical_first {a b} {
    if {$a eq $b} {
        return 0
    }
    if {$a eq "tt" || $b eq "tt"} {
        return [expr {$a eq "tt" ? -1 : 1}]
    }
    return [string compare $a $b]
}

# Table and verdict of one bench's windows, as record lines and whether the deck's window is taken.
proc convergence::section {bench setup runs} {
    variable root
    dict with setup {}
    if {![dict exists $runs $from]} {
        error "no $from window runs"
    }
    set bounds [dict create]
    set units [dict create]
    foreach {name bound unit} $figures {
        dict set bounds $name $bound
        dict set units $name $unit
    }

    # FIGURES
    set values [dict create]
    set seconds [dict create]
    dict for {corner windows} [dict get $runs $from] {
        dict for {window path} $windows {
            if {[llength $window] != [llength $names]} {
                error "[file tail $path] does not give [join $names {, }]"
            }
            if {[llength $window] > 1 && [lindex $window end] > [lindex $reference end]} continue
            foreach name [concat [dict keys $bounds] $shown] {
                dict set values $corner $window $name [figure $path $from $name]
            }
            dict set seconds $corner $window [list [points $path $from $data] [cpu $path.cpu]]
        }
    }

    # CHOICE
    set verdicts [judge $values $reference $bounds]
    set held [lmap name $keep {lsearch -exact $names $name}]
    dict for {window verdict} $verdicts {
        foreach index $held {
            if {[lindex $window $index] != [lindex $reference $index]} {
                dict set verdicts $window accepted 0
            }
        }
    }
    set chosen [shortest $verdicts $reference]
    set text [text_of [file join $root $source]]
    set deck [lmap name $names {setting $text $name}]
    set taken [expr {$deck eq $reference || ([dict exists $verdicts $deck] && [dict get $verdicts $deck accepted])}]

    # TABLE
    set lines [list "## $bench" ""]
    set header "| [join $names {, }] | Corner |"
    set rule "|---|---|"
    foreach name [concat [dict keys $bounds] $shown] {
        append header " $name | Difference |"
        append rule "---|---|"
    }
    lappend lines "$header Points | CPU s |" "$rule---|---|"
    set corners [lsort -command convergence::typical_first [dict keys $values]]
    foreach window [lsort -command convergence::longer [dict keys [dict get $values [lindex $corners 0]]]] {
        foreach corner $corners {
            set row "| [join $window {, }] | $corner |"
            foreach name [concat [dict keys $bounds] $shown] {
                set value [dict get $values $corner $window $name]
                set difference [expr {$value - [dict get $values $corner $reference $name]}]
                append row [format " %.4f | %+.4f |" $value $difference]
            }
            lappend lines [format "%s %d | %.0f |" $row {*}[dict get $seconds $corner $window]]
        }
    }
    set limits [join [lmap {name bound} $bounds {format "%s within %g %s" $name [expr {$bound / 2.0}] [dict get $units $name]}] ", "]
    set accepted {}
    dict for {window verdict} $verdicts {
        if {[dict get $verdict accepted]} {
            lappend accepted $window
        }
    }
    set accepted [lmap window [lsort -command convergence::longer $accepted] {join $window {, }}]
    set kept [expr {[llength $keep] ? " and the same [join $keep {, }]" : ""}]
    lappend lines "" "The reference is [join $reference {, }]. A window is taken with $limits at every corner, half the bound$kept: [expr {[llength $accepted] ? [join $accepted {; }] : {none}}]. The shortest taken is [join $chosen {, }], and $source has [join $deck {, }], [expr {$taken ? {taken} : {not taken}}]." ""
    return [list $lines $taken]
}

proc convergence::windows {folder record} {
    variable benches
    set runs [runs $folder]
    set verdict pass
    set sections {}
    dict for {bench setup} $benches {
        lassign [section $bench $setup $runs] lines taken
        lappend sections {*}$lines
        if {!$taken} {
            set verdict fail
        }
    }

    set channel [open $record w]
    puts $channel "# Window convergence"
    puts $channel ""
    puts $channel "Generated by `make convergence-windows` (benches/design/convergence.tcl). Each bench ran on the"
    puts $channel "extracted track-and-hold at tt and ss_cold with its window forced by `--at`: the settle periods"
    puts $channel "before the record (nsettle) and, for l1, the periods of the record (nwin). l1 and the mismatch"
    puts $channel "record run the l1 deck at code 7 on the nominal header. Differences are from the reference,"
    puts $channel "the window before this comparison. Points are the time points of the run, and CPU s the user"
    puts $channel "time of the signoff sim command, which moves with the load of the shared machine, so the points"
    puts $channel "compare the work of two runs better."
    puts $channel ""
    puts $channel "Windows that shorten the l1 record are shown and not taken. Its headroom figures are least"
    puts $channel "values over the record, and a shorter record sees fewer phases of the held IF and reads more"
    puts $channel "room. The mismatch record prints no headroom."
    puts $channel ""
    set trees [trees $runs]
    foreach tree [lsort [dict keys $trees]] {
        set names [dict get $trees $tree]
        lassign [split $tree \n] commit
        set changed [lrange [split $tree \n] 1 end]
        set changes [expr {[llength $changed] ? ", with changes in [join [lmap line $changed {string trim $line}] {, }]" : ""}]
        puts $channel "Simulated on commit $commit$changes ([llength $names] [expr {[llength $names] == 1 ? "run" : "runs"}])."
    }
    puts $channel ""
    foreach line $sections {
        puts $channel $line
    }
    puts $channel "Result: $verdict."
    close $channel
    return $verdict
}

# Sign-off settings against the tolerance ten times tighter and half the time step, at tt.
proc convergence::tolerance {folder record} {
    set rows {}
    set verdict pass
    foreach {bench name bound} {l1 gain_db 0.1 sfdr sfdr_db 1.0} {
        set base [figure [file join $folder base_$bench] $bench $name]
        set tight [figure [file join $folder tight_$bench] $bench $name]
        set difference [expr {abs($tight - $base)}]
        set result [expr {$difference <= $bound ? "within" : "outside"}]
        if {$result eq "outside"} {
            set verdict fail
        }
        lappend rows [format "| %s | %.3f | %.3f | %.3f | %s %.1f dB |" "$bench.$name" $base $tight $difference $result $bound]
    }

    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit "an unknown commit"
    }
    set channel [open $record w]
    puts $channel "# Solver convergence at tt"
    puts $channel ""
    puts $channel "Generated by `make convergence-tolerance` (benches/design/convergence.tcl), which reruns sfdr and"
    puts $channel "l1 (code 7) at tt on the extracted track-and-hold with reltol and vntol ten times tighter (1e-5,"
    puts $channel "1e-8) and half the time step (10 ps), and compares them with the sign-off settings. Simulated on"
    puts $channel "commit $commit."
    puts $channel ""
    puts $channel "| Figure | Sign-off settings | Tight settings | Difference | Bound |"
    puts $channel "|---|---|---|---|---|"
    foreach row $rows {
        puts $channel $row
    }
    puts $channel ""
    puts $channel "Result: $verdict."
    close $channel
    return $verdict
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode folder record
    if {$mode ni {windows tolerance} || $record eq ""} {
        puts stderr "usage: convergence.tcl windows|tolerance FOLDER RECORD"
        exit 2
    }
    if {[catch {convergence::$mode $folder $record} verdict]} {
        puts stderr "convergence: $verdict"
        exit 1
    }
    puts "convergence: $verdict"
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}
