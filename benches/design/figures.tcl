# Every figure that a deck or its post script printed in one run folder, as name = number
# lines read the way signoff reads them: the last value counts, and ngspice's stack size is no figure.
proc run_figures {path} {
    set figures [dict create]
    foreach log {post.log run.log command.log} {
        set file [file join $path $log]
        if {![file readable $file]} continue
        set channel [open $file r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$} $line -> name value rest]
                && [string is double -strict $value] && [string trim $rest] ne "bytes."} {
                dict set figures [string tolower $name] $value
            }
        }
    }
    return $figures
}

# The tree that a set of runs ran on, as a make target noted it before them: the commit on the
# first line and the changed files after it.
proc tree_of {path} {
    if {![file readable $path]} {
        error "no tree noted at $path: run the make target"
    }
    set channel [open $path r]
    set changed [lassign [split [string trimright [read $channel]] \n] commit]
    close $channel
    set tree "commit $commit"
    if {[llength $changed]} {
        append tree " with these files changed: [join [lmap line $changed {string trim $line}] {, }]"
    }
    return $tree
}

# One phrase for a dict of tree -> the runs on it
proc trees_text {trees} {
    if {[dict size $trees] == 1} {
        return [lindex [dict keys $trees] 0]
    }
    return [join [lmap {tree names} $trees {format "%s (%s)" $tree [join $names {, }]}] " and "]
}
